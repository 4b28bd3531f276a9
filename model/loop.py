"""txclk loop model"""

import argparse
import math
import sys
from dataclasses import dataclass, fields

import control
import numpy as np
from scipy.integrate import simpson
from scipy.linalg import expm
from scipy.optimize import brentq

SHAPINGS = ("vco", "ref", "pump")


@dataclass
class LoopParameters:
    icp: float
    kvco: float
    n: int = 24
    fref: float = 500e6
    # Loop filter as drawn in blocks/lpf.sp
    r1: float = 6e3
    c1: float = 200e-12
    c2: float = 2e-12
    r3: float = 2e3
    c3: float = 1e-12
    reset_delay: float = 150e-12

    def __post_init__(self):
        self.validate()

    def validate(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool):
                raise ValueError(f"{item.name} must be a number, not {value!r}")
            try:
                number = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"{item.name} must be a number, not {value!r}") from None
            if not math.isfinite(number):
                raise ValueError(f"{item.name} must be finite, not {number}")
            if item.name == "reset_delay":
                if not 0 <= number < 0.5 / self.fref:
                    raise ValueError(f"reset_delay {number:.4g} s must lie in [0, half a reference period)")
            elif number <= 0:
                raise ValueError(f"{item.name} must be positive, not {number}")
        if float(self.n) != round(float(self.n)):
            raise ValueError(f"n must be a whole number, not {self.n}")
        return self

    @property
    def period(self):
        return 1 / self.fref

    @property
    def fvco(self):
        return self.n * self.fref


def _frequencies(f):
    values = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be finite and positive")
    return values


def _number(value, name, positive=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}, not {number}")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return int(value)


# Continuous-time loop

def impedance(p, s):
    """Transimpedance from pump current to vtune (ohm)."""
    p.validate()
    s = np.asarray(s, dtype=complex)
    shunt = 1 / (p.r1 + 1 / (s * p.c1)) + s * p.c2 + 1 / (p.r3 + 1 / (s * p.c3))
    return 1 / shunt / (1 + s * p.r3 * p.c3)


def open_loop(p, f):
    """L(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s), phase in radians at the reference."""
    s = 2j * np.pi * _frequencies(f)
    return p.icp / (2 * np.pi) * impedance(p, s) * 2 * np.pi * p.kvco / (p.n * s)


def loop_transfer(p):
    """L(s) as a rational transfer function."""
    p.validate()
    a0 = p.c1 + p.c2 + p.c3
    a1 = p.r1 * p.c1 * (p.c2 + p.c3) + p.r3 * p.c3 * (p.c1 + p.c2)
    a2 = p.r1 * p.r3 * p.c1 * p.c2 * p.c3
    gain = p.icp * p.kvco / p.n
    return control.tf([gain * p.r1 * p.c1, gain], [a2, a1, a0, 0, 0])


def closed_loop(p, f):
    """N L/(1+L), from reference phase to VCO phase."""
    loop = open_loop(p, f)
    return p.n * loop / (1 + loop)


def error_transfer(p, f):
    """|1/(1+L)|."""
    return np.abs(1 / (1 + open_loop(p, f)))


def crossover(p):
    """Frequency (Hz) where |L| = 1."""
    low, high = 1e-7 * p.fref, 0.5 * p.fref
    gain = lambda f: math.log(abs(open_loop(p, f)))
    if gain(low) <= 0 or gain(high) >= 0:
        raise ValueError("|L| does not cross 1 below fref/2")
    return brentq(gain, low, high, xtol=1e-6, rtol=1e-12)


def phase_margin(p):
    """180 deg plus the phase of L at crossover."""
    return math.degrees(np.angle(-open_loop(p, crossover(p))))


def _minus_3db(gain, high):
    """Highest frequency below high where gain(f) falls through 1/sqrt(2)."""
    grid = np.geomspace(high * 1e-7, high, 4001)
    above = np.nonzero(gain(grid) >= 2 ** -0.5)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("closed-loop gain does not fall through -3 dB in the searched range")
    index = above[-1]
    return brentq(lambda f: gain(f) - 2 ** -0.5, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)


def closed_loop_bandwidth(p):
    """-3 dB frequency (Hz) of N L/(1+L)."""
    return _minus_3db(lambda f: np.abs(closed_loop(p, f)) / p.n, 0.5 * p.fref)


def peaking_db(p):
    """Largest closed-loop gain above its low-frequency value (dB)."""
    grid = np.geomspace(1e-7 * p.fref, 0.5 * p.fref, 20001)
    return float(20 * np.log10(np.max(np.abs(closed_loop(p, grid)) / p.n)))


def linear_step_response(p, step_s, times):
    """Phase error fb - ref (s) of the continuous loop after a reference step that delays ref by step_s."""
    step = _number(step_s, "step_s")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must be a strictly increasing array of at least two instants")
    loop = loop_transfer(p)
    response = control.step_response(1 / (1 + loop), T=times)
    return -step * np.squeeze(response.outputs)


# Sampled loop

def _state_equations(p, df0_hz, vtune_start):
    """A and B of x = (v1, vcp, vtune, VCO excess phase in cycles), inputs (pump current, 1)."""
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1)
    a[1, 0], a[1, 1], a[1, 2] = 1 / (p.r1 * p.c2), -(1 / p.r1 + 1 / p.r3) / p.c2, 1 / (p.r3 * p.c2)
    a[2, 1], a[2, 2] = 1 / (p.r3 * p.c3), -1 / (p.r3 * p.c3)
    a[3, 2] = p.kvco
    b = np.zeros((4, 2))
    b[1, 0] = 1 / p.c2
    b[3, 1] = df0_hz - p.kvco * vtune_start
    return a, b


def _propagator(a, b, duration):
    """Exact state transition and input gain over a time with constant inputs."""
    size, inputs = b.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    exponential = expm(augmented * duration)
    return exponential[:size, :size], exponential[:size, size:]


def _phi1(x):
    """(exp(x) - 1) / x, exact at and near zero."""
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x / 2, np.expm1(safe) / safe)


def _phi2(x):
    """(exp(x) - 1 - x) / x^2, exact at and near zero."""
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    return np.where(small, 0.5 + x / 6 + x * x / 24, (np.expm1(safe) - safe) / (safe * safe))


def phase_step_response(p, step_s, cycles, v0=None, offset0=None, df0_hz=0.0):
    """Reference edge times, phase errors fb - ref (s) and vtune (V) at each edge of the sampled loop.

    A positive step_s delays every reference edge from cycle 0 on. v0 is the starting vtune, or the
    starting (C1, vcp, vtune) voltages, offset0 the phase error before the step and df0_hz the VCO's
    offset from N fref at the starting vtune.
    """
    p.validate()
    step = _number(step_s, "step_s")
    cycles = _count(cycles, "cycles")
    offset = 0.0 if offset0 is None else _number(offset0, "offset0")
    df0 = _number(df0_hz, "df0_hz")
    voltages = np.zeros(3) if v0 is None else np.asarray(v0, dtype=float)
    if voltages.ndim == 0:
        voltages = np.full(3, float(voltages))
    if voltages.shape != (3,) or not np.all(np.isfinite(voltages)):
        raise ValueError(f"v0 must be a finite voltage or three of them, not {v0!r}")

    # Diagonalise the filter once. Its RC ladder has real, distinct eigenvalues, so exp(A t) is
    # V exp(L t) V^-1 for every t, and a general matrix exponential in each cycle is far slower.
    a, b = _state_equations(p, df0, voltages[2])
    eigenvalues, vectors = np.linalg.eig(a[:3, :3])
    eigenvalues, vectors = eigenvalues.real, vectors.real
    inverse = np.linalg.inv(vectors)
    pump = inverse @ b[:3, 0]
    sense = p.kvco * vectors[2]
    drift = b[3, 1]

    def advance(modes, phase, current, duration):
        """Hold the pump current for duration and return the new modes and VCO phase."""
        x = eigenvalues * duration
        first, second = duration * _phi1(x), duration ** 2 * _phi2(x)
        phase = phase + sense @ (first * modes + second * pump * current) + drift * duration
        return np.exp(x) * modes + first * pump * current, phase

    # Start from the given voltages and phase
    period = p.period
    widest = period - p.reset_delay
    modes = inverse @ voltages
    phase = -offset * p.fvco

    times = step + period * np.arange(cycles)
    errors = np.empty(cycles)
    vtune = np.empty(cycles)
    for k in range(cycles):
        errors[k] = -phase / p.fvco - step
        vtune[k] = vectors[2] @ modes

        # Pulse for the error, then hold
        width = min(abs(errors[k]), widest)
        modes, phase = advance(modes, phase, math.copysign(p.icp, errors[k]), width)
        modes, phase = advance(modes, phase, 0.0, period - width)
    return times, errors, vtune


def lock_error(p, step_s, cycles, last=50):
    """Largest |fb - ref| (s) over the last `last` cycles of the sampled step response."""
    last = _count(last, "last")
    if last > _count(cycles, "cycles"):
        raise ValueError(f"last ({last}) exceeds cycles ({cycles})")
    return float(np.max(np.abs(phase_step_response(p, step_s, cycles)[1][-last:])))


def sampled_loop(p):
    """Discrete-time closed loop from reference edge time to feedback edge time, small errors."""
    p.validate()
    a, b = _state_equations(p, 0.0, 0.0)
    transition, _ = _propagator(a, b, p.period)

    # A short pulse puts charge Icp e straight onto C2
    charge = b[:, :1] * p.icp
    timing = np.zeros((1, 4))
    timing[0, 3] = -1 / p.fvco
    matrix = transition @ (np.eye(4) + charge @ timing)
    return control.ss(matrix, -transition @ charge, timing, 0, dt=p.period)


def sampled_closed_loop(p, f):
    """N times the sampled loop's response at f, comparable with closed_loop."""
    values = _frequencies(f)
    system = sampled_loop(p)
    response = system(np.exp(2j * np.pi * values * p.period))
    return p.n * np.squeeze(response)


def sampled_bandwidth(p):
    """-3 dB frequency (Hz) of the sampled closed loop."""
    system = sampled_loop(p)
    gain = lambda f: np.abs(np.squeeze(system(np.exp(2j * np.pi * np.asarray(f) * p.period))))
    return _minus_3db(gain, 0.45 * p.fref)


# Jitter

def output_phase(p, density, shaping, f):
    """A source's density at f referred to the VCO phase (rad^2/Hz) by its shaping, as jitter_rms takes it."""
    if shaping == "vco":
        return density * error_transfer(p, f) ** 2
    if shaping == "ref":
        return density * np.abs(closed_loop(p, f)) ** 2
    if shaping == "pump":
        return density * (2 * np.pi / p.icp) ** 2 * np.abs(closed_loop(p, f)) ** 2
    raise ValueError(f"shaping must be one of {SHAPINGS}, not {shaping!r}")


def jitter_rms(p, sources, f1=10e3, f2=100e6):
    """Random jitter (s rms) at the VCO output, in total and by source.

    Each source is (density, shaping). A "vco" density is the free-running VCO phase noise (rad^2/Hz),
    a "ref" density the phase noise at the PFD input (rad^2/Hz at fref) and a "pump" density the
    pump output current noise (A^2/Hz). All densities are one-sided.
    """
    p.validate()
    low, high = _number(f1, "f1", positive=True), _number(f2, "f2", positive=True)
    if low >= high:
        raise ValueError(f"f1 ({low:g} Hz) must be below f2 ({high:g} Hz)")
    if not isinstance(sources, dict) or not sources:
        raise ValueError("sources must be a non-empty dict of name -> (density, shaping)")

    grid = np.geomspace(low, high, 4001)
    contributions = {}
    for name, source in sources.items():
        try:
            density, shaping = source
        except (TypeError, ValueError):
            raise ValueError(f"source {name!r} must be a (density, shaping) pair") from None
        if not callable(density):
            raise ValueError(f"source {name!r}: density must be a function of frequency")
        if shaping not in SHAPINGS:
            raise ValueError(f"source {name!r}: shaping must be one of {SHAPINGS}, not {shaping!r}")
        values = np.broadcast_to(np.asarray(density(grid), dtype=float), grid.shape)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"source {name!r}: density must be finite and non-negative")

        # Integrate over log frequency
        variance = simpson(output_phase(p, values, shaping, grid) * grid, x=np.log(grid))
        contributions[name] = math.sqrt(variance) / (2 * np.pi * p.fvco)
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    return total, contributions


def supply_jitter_peak(p, ripple_hz, vco_deviation_hz):
    """Peak jitter (s) from a sinusoidal VCO frequency deviation at ripple_hz."""
    ripple = _number(ripple_hz, "ripple_hz", positive=True)
    deviation = _number(vco_deviation_hz, "vco_deviation_hz")
    if deviation < 0:
        raise ValueError(f"vco_deviation_hz must not be negative, not {deviation}")
    return float(error_transfer(p, ripple)) * deviation / (2 * np.pi * ripple * p.fvco)


# Figures

def figures(p, step_s=200e-12, cycles=300, ripple_hz=10e6, deviation_hz=375e3, echo=None):
    """Loop figures as name -> (value, unit), printing each as it is found when echo is given."""
    results = {}

    def record(name, value, unit):
        results[name] = (value, unit)
        if echo:
            echo(f"  {name:<24} {value:12.4g} {unit}")

    record("crossover_mhz", crossover(p) / 1e6, "MHz")
    record("phase_margin_deg", phase_margin(p), "deg")
    record("loop_bw_mhz", closed_loop_bandwidth(p) / 1e6, "MHz")
    record("sampled_bw_mhz", sampled_bandwidth(p) / 1e6, "MHz")
    record("peaking_db", peaking_db(p), "dB")
    record("error_transfer_10mhz", float(error_transfer(p, 10e6)), "")
    record("sij_ps", supply_jitter_peak(p, ripple_hz, deviation_hz) / 1e-12, "ps")
    record("lock_error_ps", lock_error(p, step_s, cycles) / 1e-12, "ps")
    return results


def print_figures(p, file=None, **options):
    """Print the loop figures for p as a table."""
    out = file or sys.stdout
    print(f"loop model: Icp {p.icp * 1e6:g} uA, Kvco {p.kvco / 1e6:g} MHz/V, N {p.n:g}, fref {p.fref / 1e6:g} MHz",
          file=out, flush=True)
    return figures(p, echo=lambda line: print(line, file=out, flush=True), **options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the txclk loop figures from the model.")
    defaults = LoopParameters(icp=200e-6, kvco=350e6)
    for item in fields(LoopParameters):
        parser.add_argument(f"--{item.name.replace('_', '-')}", type=float, default=getattr(defaults, item.name))
    parser.add_argument("--step", type=float, default=200e-12, help="reference step (s)")
    parser.add_argument("--cycles", type=int, default=300, help="reference cycles in the step run")
    parser.add_argument("--ripple", type=float, default=10e6, help="supply ripple frequency (Hz)")
    parser.add_argument("--deviation", type=float, default=375e3, help="VCO deviation from the ripple (Hz)")
    arguments = parser.parse_args(argv)

    values = {item.name: getattr(arguments, item.name) for item in fields(LoopParameters)}
    try:
        parameters = LoopParameters(**values)
        print_figures(parameters, step_s=arguments.step, cycles=arguments.cycles,
                      ripple_hz=arguments.ripple, deviation_hz=arguments.deviation)
    except ValueError as error:
        parser.exit(2, f"loop model: {error}\n")


if __name__ == "__main__":
    main()
