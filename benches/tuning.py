# Lock points across the output range

import math

import numpy as np

from benches.calibrate import BAND_RAISES, at_vmid, secant_lock, successive_approximation
from benches.sim import SimulationError

# Inner vwin window, which picks the band after the release
VWIN = (0.38, 0.77)

# Pump window, outside which the loop can't hold vctrl
PUMP_WINDOW = (0.30, 0.85)

# Half the span of the difference that gives the local gain
PROBE = 0.02


def lock_voltage(measure, target):
    """The vctrl at which measure(vctrl) meets the target, by the calibration's search from vmid."""
    return secant_lock(measure, target)[0]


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
    band, vtune, _ = calibrated_lock_gain(measure, target)
    return band, vtune


def calibrated_lock_gain(measure, target, lock_measure=None):
    """The band and vctrl that the calibration ends in for a target frequency, and the slope of the last two probes.

    The band search runs on measure(band, None), the preset to vmid. The lock search runs on lock_measure(band,
    vctrl) when it is given, with vmid probed as a vctrl of its own, and otherwise on measure, where a probe at vmid
    reuses the band search's run."""
    def search(band):
        if lock_measure is None:
            return secant_lock(lambda volts: measure(band, at_vmid(volts)), target)
        return secant_lock(lambda volts: lock_measure(band, volts), target)

    band, hertz = successive_approximation(lambda code: measure(code, None), 4, target, BAND_RAISES)
    print(f"{target / 1e9:.3f} GHz: band search ends in band {band}, {hertz / 1e9:.4f} GHz at vmid", flush=True)
    vtune, gain = search(band)

    # Step toward the centre at most twice
    for _ in range(2):
        step = band_step(vtune)
        if not step:
            break
        print(f"{target / 1e9:.3f} GHz: vctrl {vtune:.3f} V is outside {VWIN[0]} to {VWIN[1]} V, "
              f"band {band} steps by {step}", flush=True)
        band = int(np.clip(band + step, 0, 15))
        vtune, gain = search(band)
    return band, vtune, gain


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
