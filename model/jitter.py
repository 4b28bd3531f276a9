"""txclk jitter estimate"""

import math

import numpy as np

from model.loop import closed_loop, jitter_rms, output_phase, supply_jitter_peak

# Integration band of the random jitter
BAND = (10e3, 100e6)

# A crossing node's white noise level and capacitance are read here, far above its flicker corner
WHITE_HZ = 2e9


def interpolate_density(frequencies, density, at):
    """Log-log interpolation of a noise density."""
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(np.maximum(density, 1e-300))))


# Impulse sensitivity

def fourier_fit(positions, values, harmonics):
    """Coefficients (a0, a1, b1, a2, b2, ...) of the Fourier series through values at cycle fractions."""
    positions = np.asarray(positions, dtype=float)
    if len(positions) < 2 * harmonics + 1:
        raise ValueError(f"{len(positions)} samples can't fix {harmonics} harmonics")
    return np.linalg.lstsq(_fourier_columns(positions, harmonics), np.asarray(values, dtype=float), rcond=None)[0]


def fourier_values(coefficients, positions):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_columns(np.asarray(positions, dtype=float), harmonics) @ coefficients


def _fourier_columns(positions, harmonics):
    columns = [np.ones_like(positions)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * positions), np.sin(2 * np.pi * order * positions)]
    return np.column_stack(columns)


def cycle_points(count):
    """Equally spaced fractions of a cycle, starting at the rising edge."""
    return np.arange(count) / count


# Oscillator phase noise

def cyclostationary_phase_noise(sensitivity, low, carrier, offsets):
    """One-sided phase noise (rad^2/Hz) of the free-running oscillator from one noise current.

    sensitivity holds the ISF (rad/C) at equally spaced points of the cycle; low[k] holds the current's density
    (A^2/Hz) at each offset for point k and carrier[k] its white density near the carrier. Slow noise reaches the
    phase through the ISF's mean weighted by the noise's own cycle; white noise through every harmonic."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    low = np.asarray(low, dtype=float).reshape(len(sensitivity), -1)
    carrier = np.asarray(carrier, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    slow = np.mean(sensitivity[:, None] * np.sqrt(low), axis=0) ** 2
    white = np.mean(sensitivity ** 2 * carrier) - np.mean(sensitivity * np.sqrt(carrier)) ** 2
    return (slow + white) / (2 * np.pi * offsets) ** 2


def stationary_phase_noise(sensitivity, low, carrier, offsets):
    """As cyclostationary_phase_noise for a current whose density is the same at every point of the cycle."""
    count = len(sensitivity)
    return cyclostationary_phase_noise(sensitivity, np.tile(low, (count, 1)), np.full(count, carrier), offsets)


def fm_phase_noise(gain, density, offsets):
    """One-sided phase noise (rad^2/Hz) from a voltage density (V^2/Hz) that moves the frequency by gain (Hz/V)."""
    return gain ** 2 * np.asarray(density, dtype=float) / np.asarray(offsets, dtype=float) ** 2


def vco_phase_noise(tank, tail, pair, varactors, varactor_bias, switches, coil, tail_line, kvco, offsets):
    """Free-running VCO phase noise (rad^2/Hz) at the offsets, by group of devices.

    tank and tail are the Fourier coefficients of the ISF (rad/C) of tank_p and the tail node; tank_n takes that of
    tank_p half a cycle later. pair and varactors map each side ("p", "n") to (low, carrier), the densities (A^2/Hz)
    at the offsets and near the carrier at each bias point of the cycle. switches (across the tank), coil (each
    side's half) and tail_line (into the tail node) are (low, carrier) of a stationary current, and varactor_bias
    the voltage density (V^2/Hz) on the varactor gates at the offsets."""
    points = cycle_points(len(pair["p"][1]))
    sensitivity = {"p": fourier_values(tank, points), "n": fourier_values(tank, (points + 0.5) % 1.0)}
    emit = fourier_values(tail, points)

    def cyclic(densities, weights):
        result = 0.0
        for side in ("p", "n"):
            low, carrier = densities[side]
            result = result + cyclostationary_phase_noise(weights[side], low, carrier, offsets)
        return result

    # The pair's noise enters at its collector and leaves at the shared emitter
    sources = {}
    sources["VCO pair"] = cyclic(pair, {side: sensitivity[side] - emit for side in ("p", "n")})
    sources["VCO varactors"] = cyclic(varactors, sensitivity) + fm_phase_noise(kvco, varactor_bias, offsets)
    sources["VCO band switches"] = stationary_phase_noise(sensitivity["p"] - sensitivity["n"], *switches, offsets)
    sources["VCO coil loss"] = (stationary_phase_noise(sensitivity["p"], *coil["p"], offsets)
                                + stationary_phase_noise(sensitivity["n"], *coil["n"], offsets))
    sources["VCO tail and bias line"] = stationary_phase_noise(emit, *tail_line, offsets)
    return sources


def locked_phase_noise(area, low, carrier, offsets):
    """One-sided phase noise (rad^2/Hz) of an injection-locked oscillator from one noise current, in band.

    area holds the phase area per charge (rad/A) at equally spaced points of the cycle. Well inside the lock's
    bandwidth the locked phase follows a current as the free-running one would, with the area in place of the
    integrator 1/(j 2 pi f)."""
    offsets = np.asarray(offsets, dtype=float)
    return cyclostationary_phase_noise(area, low, carrier, offsets) * (2 * np.pi * offsets) ** 2


def locked_timing_density(area, low, carrier, offsets, period, nodes):
    """Timing density (s^2/Hz) of a locked ring's output edges from alike nodes, each with the given densities.

    area holds the Fourier coefficients of the phase area (rad/A) of one node, and the ring's other nodes are
    taken as the same node later in the cycle, uncorrelated."""
    values = fourier_values(area, cycle_points(len(carrier)))
    phase = nodes * locked_phase_noise(values, low, carrier, offsets)
    return phase / (2 * np.pi / period) ** 2


# Device noise to edge noise

def crossing_timing(frequencies, density, admittance, slope, window):
    """White timing variance (s^2) of one edge and the slow timing density (s^2/Hz) at the sweep, from a node.

    The node's noise current over its admittance gives the voltage at the crossing, which the slope turns into
    time. The voltage is limited to what the white current can put on the node's capacitance within the window
    before the crossing, and slow noise moves the node by the same measure."""
    frequencies = np.asarray(frequencies, dtype=float)
    white = float(interpolate_density(frequencies, density, WHITE_HZ))
    conductance = float(np.real(admittance[0]))
    capacitance = float(np.interp(WHITE_HZ, frequencies, np.imag(admittance))) / (2 * np.pi * WHITE_HZ)
    if capacitance <= 0:
        raise ValueError(f"a sensed node reads {capacitance:.3g} F at {WHITE_HZ / 1e9:g} GHz")
    windowed = white * window / (2 * capacitance ** 2)
    settled = white / (4 * conductance * capacitance) if conductance > 0 else math.inf
    reach = min(1 / conductance if conductance > 0 else math.inf, window / capacitance)
    slow = reach ** 2 * np.maximum(np.asarray(density) - white, 0.0) / slope ** 2
    return min(windowed, settled) / slope ** 2, slow


def edge_noise_density(sigma, rate):
    """One-sided phase density (rad^2/Hz at the edge rate) of white timing noise of sigma (s rms) an edge."""
    return (2 * np.pi * rate) ** 2 * 2 * sigma ** 2 / rate


def edge_phase_density(variance, slow, rate):
    """Phase density (rad^2/Hz at the edge rate) of an edge stream with a white variance (s^2) an edge and a slow
    timing density (s^2/Hz)."""
    return edge_noise_density(math.sqrt(variance), rate) + (2 * np.pi * rate) ** 2 * slow


def edge_timing_density(frequencies, density, slope, rate, offsets):
    """One-sided timing density (s^2/Hz) at the offsets of an edge stream at rate, from a voltage density (V^2/Hz)
    at a crossing slope (V/s).

    Noise below half the rate moves the edges at its own frequency. Noise above it aliases, and is taken as
    white over the half rate."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    nyquist = rate / 2
    above = frequencies >= nyquist
    folded = np.trapezoid(density[above], frequencies[above]) / nyquist if above.sum() > 1 else 0.0
    return (interpolate_density(frequencies, density, offsets) + folded) / slope ** 2


def pump_density(both, up_only, down_only, on, up, down, off, fref):
    """Pump output current density (A^2/Hz) averaged over a reference cycle.

    Each state's density (on, up, down, off) is weighted by the time (s) that the PFD holds it, and the pump is
    off for the rest of the cycle."""
    steady = 1 / fref - both - up_only - down_only
    return fref * (both * on + up_only * up + down_only * down + steady * off)


# Loop transfer and the integrals

def random_jitter(p, densities, grid, after_loop=None, band=BAND):
    """Random jitter (s rms) at the output, in total and by source.

    densities maps each source to its density on the grid (Hz) and its shaping, as jitter_rms takes them.
    after_loop maps sources that follow the loop, such as the output buffer, to their output phase density
    (rad^2/Hz) on the grid."""
    sources = {}
    for name, (values, shaping) in densities.items():
        values = np.broadcast_to(values, grid.shape).copy()
        sources[name] = (lambda f, values=values: np.interp(f, grid, values)), shaping
    total, parts = jitter_rms(p, sources, *band)
    span = np.geomspace(*band, 4001)
    for name, phase in (after_loop or {}).items():
        parts[name] = math.sqrt(np.trapezoid(np.interp(span, grid, phase), span)) / (2 * np.pi * p.fvco)
        total = math.sqrt(total ** 2 + parts[name] ** 2)
    return total, parts


def output_phase_noise(p, densities, grid, offsets):
    """Phase noise (rad^2/Hz) at the output by source at the offsets, from densities as random_jitter takes them."""
    return {name: output_phase(p, np.interp(offsets, grid, np.broadcast_to(values, grid.shape)), shaping, offsets)
            for name, (values, shaping) in densities.items()}


def supply_jitter(p, ripple_hz, rail_ripple, pushing, delay_pushing):
    """Peak jitter (s) from a ripple (V peak) on the VCO's rail, in total and by share.

    pushing is the VCO's (Hz/V), and delay_pushing holds the buffer's and the ILFD's output delay against the tank
    edges (s/V). The buffer's delay reaches the output directly, and the ILFD's through the closed loop as a
    feedback edge's would."""
    parts = {
        "VCO": supply_jitter_peak(p, ripple_hz, abs(pushing) * rail_ripple),
        "buffer": abs(delay_pushing["buffer"]) * rail_ripple,
        "ILFD": abs(delay_pushing["ilfd"]) * rail_ripple * abs(closed_loop(p, ripple_hz)) / p.n,
    }
    return parts["VCO"] + parts["buffer"] + parts["ILFD"], parts
