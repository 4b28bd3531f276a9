# Lock points across the output range

import math

import numpy as np

from benches.calibrate import BAND_RAISES, successive_approximation
from benches.sim import SimulationError

# Inner vwin window, which picks the band after the release
VWIN = (0.38, 0.77)

# Pump window, outside which the loop can't hold vctrl
PUMP_WINDOW = (0.30, 0.85)

# Half the span of the difference that gives the local gain
PROBE = 0.02


def lock_voltage(measure, target, start=(0.575, 0.675), steps=3, tolerance=5e6):
    """The vctrl at which measure(vctrl) meets the target, by the calibration's secant steps from vmid.

    Each probe is rounded to 1 mV, so that a repeated voltage reuses its run."""
    points = [(volts, measure(volts)) for volts in start]
    for _ in range(steps):
        (v_old, f_old), (v_new, f_new) = points[-2], points[-1]
        slope = (f_new - f_old) / (v_new - v_old) if v_new != v_old else math.nan
        if not np.isfinite(slope) or slope <= 0:
            raise SimulationError(f"the band does not tune between {v_old:.3f} and {v_new:.3f} V")
        if abs(f_new - target) < tolerance:
            break
        volts = round(float(np.clip(v_new + (target - f_new) / slope, 0.25, 0.9)), 3)

        # Stop against the end of the search range and extrapolate from there, so that the vwin rule can step
        if volts == v_new:
            break
        points.append((volts, measure(volts)))

    # Close on the last two probes
    (v_old, f_old), (v_new, f_new) = sorted(points[-2:])
    slope = (f_new - f_old) / (v_new - v_old) if v_new != v_old else math.nan
    if not np.isfinite(slope) or slope <= 0:
        raise SimulationError(f"the band does not tune between {v_old:.3f} and {v_new:.3f} V")
    return points[-1][0] + (target - points[-1][1]) / slope


def band_step(vtune):
    """The vwin rule: no step inside the inner window, else one band toward its centre."""
    volts = float(vtune)
    if not math.isfinite(volts):
        raise ValueError(f"vctrl must be finite, not {vtune!r}")
    if VWIN[0] <= volts <= VWIN[1]:
        return 0
    return 1 if (volts > VWIN[1]) == BAND_RAISES else -1


def calibrated_lock(measure, target):
    """The band and vctrl that the calibration ends in for a target frequency.

    measure(band, vctrl) gives the VCO frequency, with vctrl None for the preset to vmid. The band search
    and the vwin rule are those of the calibration, aimed at the target."""
    band, hertz = successive_approximation(lambda code: measure(code, None), 4, target, BAND_RAISES)
    print(f"{target / 1e9:.3f} GHz: band search ends in band {band}, {hertz / 1e9:.4f} GHz at vmid", flush=True)
    vtune = lock_voltage(lambda volts: measure(band, volts), target)

    # Step toward the centre at most twice
    for _ in range(2):
        step = band_step(vtune)
        if not step:
            break
        print(f"{target / 1e9:.3f} GHz: vctrl {vtune:.3f} V is outside {VWIN[0]} to {VWIN[1]} V, "
              f"band {band} steps by {step}", flush=True)
        band = int(np.clip(band + step, 0, 15))
        vtune = lock_voltage(lambda volts: measure(band, volts), target)
    return band, vtune


def local_gain(measure, vtune, probe=PROBE):
    """The slope of measure(vctrl) (Hz/V) by a central difference about vtune, with both ends rounded to 1 mV."""
    volts = float(vtune)
    if not math.isfinite(volts) or not probe > 0:
        raise ValueError(f"vctrl {vtune!r} and probe {probe!r} must be finite and the probe positive")
    low, high = round(volts - probe, 3), round(volts + probe, 3)
    gain = (measure(high) - measure(low)) / (high - low)
    if not np.isfinite(gain) or gain <= 0:
        raise SimulationError(f"the VCO does not tune between {low:.3f} and {high:.3f} V")
    return gain
