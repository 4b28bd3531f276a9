# txclk regulator bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import RUNNING_RAIL_LOAD, bias, oscillator, settled
from benches.sim import VCO_STEP, Codes, Corner, SimulationError, run_control, simulate
from measure import MeasureError
from measure.checks import finite_array, finite_number, increasing, waveform
from measure.edges import crossings, differential

# The specification's input range and the rail's full load
VIN_RANGE = (2.375, 2.625)
FULL_LOAD = 20e-3
RIPPLE_VOLTS = 0.05

# Rejection from 10 kHz to 1 GHz, printed at each decade
REJECTION_BAND = (10e3, 1e9)
REJECTION_POINTS = (10e3, 100e3, 1e6, 10e6, 100e6, 1e9)
AC_SWEEP = "dec 20 10k 1g"

# Noise is integrated over the jitter band, and the sweep reaches a decade beyond it each way
NOISE_BAND = (10e3, 100e6)
NOISE_POINTS = (100e3, 1e6, 10e6)
NOISE_SWEEP = "dec 20 1k 1g"

# The rail's fall that defines dropout
DROPOUT_FALL = 0.01

# The oscillators' load runs, with vdd18 held at the rail. In the first the ring runs alone from its kick at 20 ps
# until vco_en rises, and the tank is kicked once the tail conducts. After vco_en the tail current comes up in two
# parts, about half within a nanosecond and the rest over some 100 ns as the tail gate's filter recovers, so the
# running current comes from a second run with the tail on from the start. Band 8 and trim 64 are mid codes, since neither
# moves the rail current much.
LOAD_CODES = Codes(band=8, trim=64)
ENABLE_AT = 4e-9
TANK_KICK_AT = ENABLE_AT + 0.3e-9
ENABLE_STOP = ENABLE_AT + 4e-9
OFF_WINDOW = 1.5e-9
RUNNING_STOP = 12e-9
RUNNING_FROM = 3e-9
RISE_SHARE = 0.9
AVERAGE_WIDTH = 2 / 12e9

# The mirror that stands in for the CML tails, 100:1 from a 10 um diode, swept past full load
LOAD_SWEEP = (0.0, 260e-6, 2e-6)

# Start-up: vin from 1 mV in 100 ns with vdd present, as in the cold start of the locktime bench. The ramp starts
# from 1 mV because the bias block's operating point at exactly 0 V does not converge at ff_cold.
START_RAMP = 100e-9
START_STOP = 25e-6
START_STEP = 5e-9
SETTLE_SHARE = 0.01

# Tail step: on at 2 us and off at 17 us, each judged until the next edge
STEP_ON = 2e-6
STEP_OFF = 17e-6
STEP_STOP = 32e-6
# A 5 ns ceiling gave the tt figures of a 2 ns one within 0.1% in 40% of the time points
STEP_STEP = 5e-9
STEP_BAND = 2e-3

# The oscillators' operating-point current against a held vdd18, for the load that follows the rail. Below the sweep
# the load falls linearly to zero, and above it the load holds its last value.
CURVE_SWEEP = (1.0, 2.5, 0.05)

# A settling time is read only if the waveform then stays quiet for the last part of its window
QUIET_SHARE = 0.1


# Measurements

def rejection_db(freq, gain, at):
    """Rejection in dB, -20 log10 of the rail's gain from vin, at one frequency, interpolated in log frequency."""
    freq = increasing(freq, "frequency", 2)
    gain = finite_array(gain, "gain", 2)
    at = finite_number(at, "frequency")
    if gain.size != freq.size:
        raise MeasureError(f"gain: {gain.size} values against {freq.size} frequencies")
    if np.any(gain <= 0):
        raise MeasureError("gain: a magnitude that is zero or negative")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(-20 * np.interp(np.log10(at), np.log10(freq), np.log10(gain)))


def least_rejection(freq, gain, band):
    """The least rejection (dB) inside the band and the frequency where it falls."""
    freq = increasing(freq, "frequency", 2)
    gain = finite_array(gain, "gain", 2)
    if gain.size != freq.size:
        raise MeasureError(f"gain: {gain.size} values against {freq.size} frequencies")
    if np.any(gain <= 0):
        raise MeasureError("gain: a magnitude that is zero or negative")
    low, high = band
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2 or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz, does not cover {low:.4g} to {high:.4g} Hz")
    worst = np.argmax(np.where(inside, gain, -np.inf))
    return float(-20 * np.log10(gain[worst])), float(freq[worst])


def rail_at(x, vout, at, name="input"):
    """The rail at one point of a DC sweep, taken in either sweep direction."""
    x = finite_array(x, name, 2)
    vout = finite_array(vout, "vout", 2)
    at = finite_number(at, name)
    if vout.size != x.size:
        raise MeasureError(f"vout: {vout.size} values against {x.size} sweep points")
    order = np.argsort(x)
    x, vout = x[order], vout[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: a sweep point repeats")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{name} {at:.4g} lies outside the sweep, {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(at, x, vout))


def dropout(vin, vout, reference, fall=DROPOUT_FALL):
    """The input and rail where the rail, coming down from the top of the sweep, first falls by fall below
    reference, and the difference of the two (the dropout voltage)."""
    vin = finite_array(vin, "vin", 2)
    vout = finite_array(vout, "vout", 2)
    reference = finite_number(reference, "reference")
    if vout.size != vin.size:
        raise MeasureError(f"vout: {vout.size} values against {vin.size} sweep points")
    order = np.argsort(-vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) >= 0):
        raise MeasureError("vin: a sweep point repeats")
    level = reference * (1 - fall)
    if vout[0] < level:
        raise MeasureError(f"the rail is already {vout[0]:.4f} V, under {level:.4f} V, at the top of the sweep")
    below = np.flatnonzero(vout < level)
    if not below.size:
        raise MeasureError(f"the rail never falls under {level:.4f} V in the sweep")
    index = below[0]
    share = (vout[index - 1] - level) / (vout[index - 1] - vout[index])
    volts = vin[index - 1] + share * (vin[index] - vin[index - 1])
    return float(volts), float(level), float(volts - level)


def input_for(output, current, target):
    """The mirror's input current that draws the target from the rail, from a sweep of both."""
    output = finite_array(output, "mirror input", 2)
    current = finite_array(current, "load current", 2)
    target = finite_number(target, "target")
    if current.size != output.size:
        raise MeasureError(f"load current: {current.size} values against {output.size} sweep points")
    order = np.argsort(current)
    current, output = current[order], output[order]
    if np.any(np.diff(current) <= 0):
        raise MeasureError("load current: does not rise with the mirror's input")
    if not current[0] <= target <= current[-1]:
        raise MeasureError(f"{target * 1e3:.3f} mA lies outside the sweep, {current[0] * 1e3:.3f} to "
                           f"{current[-1] * 1e3:.3f} mA")
    return float(np.interp(target, current, output))


def integrated_noise(freq, density, band):
    """rms voltage of a density in V/rtHz over the band, integrating its square piecewise in log frequency."""
    freq = increasing(freq, "frequency", 2)
    density = finite_array(density, "density", 2)
    if density.size != freq.size:
        raise MeasureError(f"density: {density.size} values against {freq.size} frequencies")
    if np.any(density < 0):
        raise MeasureError("density: a negative value")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz, does not cover {low:.4g} to {high:.4g} Hz")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def density_at(freq, density, at):
    freq = increasing(freq, "frequency", 2)
    density = finite_array(density, "density", 2)
    if density.size != freq.size:
        raise MeasureError(f"density: {density.size} values against {freq.size} frequencies")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(freq), density))


def cycle_means(time, values, edges):
    """Mean of values over each interval between consecutive edges, and the middle of each interval."""
    time, values = waveform(time, values, "current")
    edges = increasing(edges, "edges", 2)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("edges lie outside the waveform")
    grid = np.union1d(time, edges)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (np.interp(grid[1:], time, values)
                                                              + np.interp(grid[:-1], time, values)) / 2)])
    at = np.interp(edges, grid, integral)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at) / np.diff(edges)


def moving_mean(time, values, width):
    """Mean of values over the width before each time point, from the first point a whole width in."""
    time, values = waveform(time, values, "current")
    width = finite_number(width, "width")
    if width <= 0 or time[-1] - time[0] <= width:
        raise MeasureError(f"a {width:.4g} s average does not fit a {time[-1] - time[0]:.4g} s waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    later = time[time >= time[0] + width]
    return later, (np.interp(later, time, integral) - np.interp(later - width, time, integral)) / width


def window_mean(time, values, edges, start, stop):
    """Mean of values over the whole cycles that lie between start and stop."""
    edges = increasing(edges, "edges", 2)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, 3 needed")
    _, means = cycle_means(time, values, inside)
    return float(np.sum(means * np.diff(inside)) / (inside[-1] - inside[0]))


def first_reach(time, values, level, after):
    """The first time after `after` at which values reach level, coming from the side where they start."""
    time, values = waveform(time, values)
    inside = time >= after
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points after {after:.4g} s")
    time, values = time[inside], values[inside]
    direction = "rise" if values[0] < level else "fall"
    found = crossings(time, values, level, direction)
    if not found.size:
        raise MeasureError(f"the waveform does not reach {level:.4g} after {after:.4g} s")
    return float(found[0])


def step_response(time, vout, at, until, band=STEP_BAND):
    """The rail's response to a load step at `at`, judged until `until`.

    Returns the rail before the step, its largest departure from that (signed, toward the extreme), its value at
    the end, and the time from the step until it last leaves the band about that end value."""
    time, vout = waveform(time, vout, "vout")
    if not time[0] < at < until <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"the step at {at:.4g} s and its end at {until:.4g} s do not fit the run")
    before = (time >= at - 0.2e-6) & (time < at)
    after = (time >= at) & (time <= until)
    if before.sum() < 2 or after.sum() < 3:
        raise MeasureError("too few points about the step")
    start = float(np.mean(vout[before]))
    span = vout[after]
    extreme = span[np.argmax(np.abs(span - start))]
    end = float(span[-1])
    outside = np.flatnonzero(np.abs(span - end) > band)
    settle = 0.0 if not outside.size else float(time[after][min(outside[-1] + 1, span.size - 1)] - at)
    if settle > (1 - QUIET_SHARE) * (until - at):
        raise MeasureError(f"the rail is still moving in the last {QUIET_SHARE:.0%} of the step's window")
    return start, float(extreme - start), end, settle


def last_rise(time, values, level):
    """The last rising crossing of level, which the waveform must stay above to its end."""
    time, values = waveform(time, values)
    rises = crossings(time, values, level, "rise")
    if not rises.size or values[-1] < level:
        raise MeasureError(f"the signal is not above {level:.4g} at the end of the run")
    return float(rises[-1])


def settle_time(time, values, share):
    """The time after which values stay within share of their end value."""
    time, values = waveform(time, values)
    end = values[-1]
    outside = np.flatnonzero(np.abs(values - end) > abs(end) * share)
    if not outside.size:
        return float(time[0])
    settled_at = float(time[outside[-1] + 1])
    if settled_at > time[0] + (1 - QUIET_SHARE) * (time[-1] - time[0]):
        raise MeasureError(f"the waveform is still moving in the last {QUIET_SHARE:.0%} of the run")
    return settled_at


def read_table(path, columns):
    """Columns of a wrdata file, which must exist and hold finite numbers."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    table = np.atleast_2d(np.loadtxt(path))
    if table.shape[1] < max(columns) + 1 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} does not hold {max(columns) + 1} columns of numbers")
    return [table[:, column] for column in columns]


# Decks

def regulator(load_input):
    """Bias block, regulator and the mirror that stands in for the oscillators' tails."""
    return "\n".join([
        "vsup vin 0 dc {vin} ac 0",
        "vcore vdd 0 dc {vdd}",
        *bias(0, ("ib_ldo",)),
        "xldo vin vdd 0 ib_ldo vref vout pgood ldo",
        "* load mirror, 100:1, read through vmeter",
        f"iload 0 load_gate {load_input}",
        "xdl load_gate load_gate 0 0 sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u",
        "vmeter vout load_drain dc 0",
        "xml load_drain load_gate 0 0 sg13_hv_nmos w=1000u l=0.5u ng=50 as=173p ad=173p ps=1.04m pd=1.04m",
        "cw vout 0 {1p*wire}",
        "* input of the noise runs",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k"])


def load_deck(rail, enable=True):
    """The oscillators, buffer and ILFD with its first divider on the bias block, with vdd18 held at the rail and
    vco_en rising from a kit inverter, or held high."""
    lines = []
    for line in oscillator(LOAD_CODES, vco_en=1, vtune=None, sense=True).splitlines():
        if line.startswith("xldo "):
            line = "xsink_ib_ldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=0.5u"
        elif line.startswith("vsense "):
            line = f"vsense held vdd18 0\nvheld held 0 {rail:.5f}"
        elif line.startswith("xvco ") and enable:
            line = line.replace(" ib_vco vdd vtune ", " ib_vco en vtune ")
        elif line.startswith("ikicktank ") and enable:
            line = f"ikicktank tank_n tank_p pulse(0 1m {TANK_KICK_AT:.4g} 20p 20p 100p 1)"
        lines.append(line)
    text = "\n".join(lines)
    needs = ("vsense held", "xsink_ib_ldo", *((" ib_vco en vtune ", f"pulse(0 1m {TANK_KICK_AT:.4g}") if enable else
                                             (" ib_vco vdd vtune ",)))
    for needed in needs:
        if needed not in text:
            raise SimulationError(f"the oscillator deck has changed: {needed!r} could not be placed")
    if not enable:
        return text
    return "\n".join([text, "* vco_en from a kit inverter",
                      f"venable enable_n 0 pwl(0 {{vdd}} {ENABLE_AT - 25e-12:.4e} {{vdd}} {ENABLE_AT + 25e-12:.4e} 0)",
                      "xenable en enable_n vdd 0 sg13g2_inv_1"])


def rail_load(curves, currents, rail):
    """A behavioural current on vout that follows the rail as the oscillators' rest current does, scaled to their
    running current at the rail, and switched from vco_en low to high by v(switch)."""
    tables = {}
    for name in ("off", "on"):
        volts, rest = curves[name]
        volts = increasing(volts, f"{name} curve rail", 2)
        rest = finite_array(rest, f"{name} curve current", 2)
        if rest.size != volts.size:
            raise MeasureError(f"{name} curve: {rest.size} currents against {volts.size} rail voltages")
        if not volts[0] < rail < volts[-1]:
            raise MeasureError(f"{name} curve: the rail {rail:.4f} V lies outside {volts[0]:.3f} to {volts[-1]:.3f} V")
        at_rail = float(np.interp(rail, volts, rest))
        if at_rail <= 0 or np.any(rest < 0):
            raise MeasureError(f"{name} curve: a current that is zero or negative")
        scale = finite_number(currents[name], f"{name} current") / at_rail
        points = [(0.0, 0.0), *zip(volts, rest * scale), (5.0, rest[-1] * scale)]
        tables[name] = ", ".join(f"{volts:.4f}, {amps:.5e}" for volts, amps in points)
    return (f"bload vout 0 i = (1 - v(switch)) * pwl(v(vout), {tables['off']}) "
            f"+ v(switch) * pwl(v(vout), {tables['on']})")


# Runs

def load_curves(corner, rail):
    """The oscillators' operating-point current against a held vdd18, with vco_en low and high."""
    low, high, step = CURVE_SWEEP
    curves = {}
    for name, level in (("off", "0"), ("on", "vdd")):
        body = load_deck(rail, enable=False).replace(" ib_vco vdd vtune ", f" ib_vco {level} vtune ")
        run_control(corner, f"load_curve_{name}", body,
                    [f"dc vheld {low:g} {high:g} {step:g}", f"wrdata load_curve_{name}.txt i(vsense)"])
        curves[name] = read_table(corner.folder / f"load_curve_{name}.txt", (0, 1))
    print("oscillators at rest: " + "; ".join(
        f"vco_en {name}, {np.interp(rail, *curves[name]) * 1e3:.3f} mA at {rail:.3f} V and "
        f"{np.interp(1.5, *curves[name]) * 1e3:.3f} mA at 1.5 V" for name in curves), flush=True)
    return curves


def load_currents(corner, rail):
    """Rail current with the ring alone and with the VCO running, and the time that the tail's first rise takes."""
    saved = ["i(vsense)", "v(tank_p)", "v(tank_n)", "v(div3_p)", "v(div3_n)", "v(en)"]
    waves, first = simulate(corner, "load_enable", load_deck(rail), saved, ENABLE_STOP, 2 * VCO_STEP, top_level=False)
    time, current = waves["time"], waves["i(vsense)"]
    ring = crossings(time, differential(waves["v(div3_p)"], waves["v(div3_n)"]), 0.0, "rise")
    off = window_mean(time, current, ring, ENABLE_AT - OFF_WINDOW, ENABLE_AT)
    enable = first_reach(time, waves["v(en)"], corner.vdd / 2, ENABLE_AT - 0.1e-9)
    middles, means = moving_mean(time, current, AVERAGE_WIDTH)
    early = float(means[-1])
    reach = first_reach(middles, means, off + RISE_SHARE * (early - off), enable)

    # Carry the running current to its end value, since the tail gate's filter still settles
    saved = ["i(vsense)", "v(tank_p)", "v(tank_n)"]
    waves, second = simulate(corner, "load_running", load_deck(rail, enable=False), saved, RUNNING_STOP, 2 * VCO_STEP,
                             top_level=False)
    time = waves["time"]
    tank = crossings(time, differential(waves["v(tank_p)"], waves["v(tank_n)"]), 0.0, "rise")
    span = (RUNNING_STOP - RUNNING_FROM) / 3
    windows = [window_mean(time, waves["i(vsense)"], tank, RUNNING_FROM + index * span,
                           RUNNING_FROM + (index + 1) * span) for index in range(3)]
    on = settled(windows)
    print(f"oscillator load at {rail:.4f} V: {off * 1e3:.3f} mA with the ring alone; after vco_en "
          f"{early * 1e3:.3f} mA at {(ENABLE_STOP - enable) * 1e9:.1f} ns, 90% of that in {(reach - enable) * 1e9:.2f} ns; "
          f"{on * 1e3:.3f} mA running (windows {', '.join(f'{value * 1e3:.3f}' for value in windows)} mA); "
          f"{first + second:.1f} s of CPU", flush=True)
    return off, on, reach - enable


def dc_runs(corner):
    """Load sweep, then line sweeps at the running load and at full load."""
    low, high, step = LOAD_SWEEP
    run_control(corner, "regulator_load", regulator("dc 0"),
                [f"dc iload {low:g} {high:g} {step:g}", "wrdata load_sweep.txt v(vout) i(vmeter) i(vsup)"])
    inputs, vout, load, supply = read_table(corner.folder / "load_sweep.txt", (0, 1, 3, 5))
    return inputs, vout, load, -supply


def line_runs(corner, inputs):
    commands = []
    for name, amps in inputs.items():
        commands += [f"alter iload dc={amps:.5e}", "dc vsup 2.75 1.6 -0.005", f"wrdata line_{name}.txt v(vout)"]
    run_control(corner, "regulator_line", regulator("dc 0"), commands)
    return {name: read_table(corner.folder / f"line_{name}.txt", (0, 1)) for name in inputs}


def small_signal_runs(corner, inputs):
    """Noise at the running load, then rejection at the corner's vin and at its trough."""
    trough = corner.vin - RIPPLE_VOLTS
    commands = [f"alter iload dc={inputs['running']:.5e}", "op", "print v(vout) i(vmeter)",
                f"noise v(vout) vnin {NOISE_SWEEP}", "wrdata noise_vout.txt noise1.onoise_spectrum",
                "alter vsup ac=1"]
    for name, volts, load in (("running", corner.vin, "running"), ("running_trough", trough, "running"),
                              ("full_trough", trough, "full")):
        commands += [f"alter vsup dc={volts:.4f}", f"alter iload dc={inputs[load]:.5e}", f"ac {AC_SWEEP}",
                     f"wrdata rejection_{name}.txt vm(vout)"]
    run_control(corner, "regulator_ac", regulator("dc 0"), commands)
    noise = read_table(corner.folder / "noise_vout.txt", (0, 1))
    rejection = {name: read_table(corner.folder / f"rejection_{name}.txt", (0, 1))
                 for name in ("running", "running_trough", "full_trough")}
    return noise, rejection


def start_run(corner, running_input):
    body = "\n".join([regulator(f"dc {running_input:.5e}").replace(
        "vsup vin 0 dc {vin} ac 0", f"vsup vin 0 pwl(0 1m {START_RAMP:.4e} {{vin}})")])
    waves, seconds = simulate(corner, "regulator_start", body, ["v(vout)", "v(pgood)", "v(ready)"], START_STOP,
                              START_STEP, top_level=False)
    return waves, seconds


def step_run(corner, off_input, on_input, rise):
    ramp = f"{STEP_ON:.4e} {off_input:.5e} {STEP_ON + rise:.4e} {on_input:.5e} " \
           f"{STEP_OFF:.4e} {on_input:.5e} {STEP_OFF + rise:.4e} {off_input:.5e}"
    body = regulator(f"pwl(0 {off_input:.5e} {ramp})")
    waves, seconds = simulate(corner, "regulator_step", body, ["v(vout)", "v(pgood)", "i(vmeter)"], STEP_STOP,
                              STEP_STEP, top_level=False)
    return waves, seconds


def rail_step_run(corner, curves, currents, rail, rise):
    switch = f"pwl(0 0 {STEP_ON:.4e} 0 {STEP_ON + rise:.4e} 1 {STEP_OFF:.4e} 1 {STEP_OFF + rise:.4e} 0)"
    body = "\n".join([regulator("dc 0"), "* oscillators' load, set by the rail", f"vswitch switch 0 {switch}",
                      rail_load(curves, currents, rail)])
    return simulate(corner, "regulator_rail_step", body, ["v(vout)", "v(pgood)"], STEP_STOP, STEP_STEP,
                    top_level=False)


def main():
    try:
        corner = Corner()
        print(f"regulator bench at {corner.name}: vin {corner.vin} V, vdd {corner.vdd} V", flush=True)

        # Mirror input for each load, and the rail at the plan's running load
        inputs, vout, load, supply = dc_runs(corner)
        rail = rail_at(load, vout, RUNNING_RAIL_LOAD, "load current")
        off, on, rise = load_currents(corner, rail)
        curves = load_curves(corner, rail)
        targets = {"off": off, "running": on, "full": FULL_LOAD}
        mirror = {name: input_for(inputs, load, amps) for name, amps in targets.items()}

        # DC figures, no load being the sweep's first point
        rail_none = rail_at(inputs, vout, 0.0, "mirror input")
        quiescent = rail_at(inputs, supply, 0.0, "mirror input")
        rail_running = rail_at(load, vout, on, "load current")
        rail_full = rail_at(load, vout, FULL_LOAD, "load current")
        lines = line_runs(corner, {"running": mirror["running"], "full": mirror["full"]})
        line = {name: (rail_at(vin, rails, VIN_RANGE[1], "vin") - rail_at(vin, rails, VIN_RANGE[0], "vin"))
                / (VIN_RANGE[1] - VIN_RANGE[0]) for name, (vin, rails) in lines.items()}
        drops = {name: dropout(vin, rails, rail_at(vin, rails, corner.vin, "vin")) for name, (vin, rails) in lines.items()}

        # Noise and rejection
        (noise_freq, noise), rejection = small_signal_runs(corner, mirror)
        noise_rms = integrated_noise(noise_freq, noise, NOISE_BAND)

        # Start-up into the running load
        start, start_seconds = start_run(corner, mirror["running"])
        time = start["time"]
        pgood = last_rise(time, start["v(pgood)"], corner.vdd / 2)
        start_settle = settle_time(time, start["v(vout)"], SETTLE_SHARE)
        print(f"start-up: {len(time)} time points, {start_seconds:.1f} s of CPU", flush=True)

        # Tail step on and off
        step, step_seconds = step_run(corner, mirror["off"], mirror["running"], rise)
        time = step["time"]
        on_response = step_response(time, step["v(vout)"], STEP_ON, STEP_OFF)
        off_response = step_response(time, step["v(vout)"], STEP_OFF, STEP_STOP)
        judged = time >= STEP_ON
        pgood_low = float(np.min(step["v(pgood)"][judged]))
        drawn = np.asarray(step["i(vmeter)"])
        print(f"tail step: {len(time)} time points, {step_seconds:.1f} s of CPU; the mirror draws "
              f"{np.interp(STEP_ON - 0.1e-6, time, drawn) * 1e3:.3f} mA before and "
              f"{np.interp(STEP_OFF - 0.1e-6, time, drawn) * 1e3:.3f} mA after the step", flush=True)

        # Tail step into the load that follows the rail
        follow, follow_seconds = rail_step_run(corner, curves, {"off": off, "on": on}, rail, rise)
        time = follow["time"]
        follow_on = step_response(time, follow["v(vout)"], STEP_ON, STEP_OFF)
        follow_off = step_response(time, follow["v(vout)"], STEP_OFF, STEP_STOP)
        follow_pgood = float(np.min(follow["v(pgood)"][time >= STEP_ON]))
        print(f"tail step into the rail-set load: {len(time)} time points, {follow_seconds:.1f} s of CPU", flush=True)
    except (MeasureError, SimulationError) as error:
        sys.exit(f"regulator bench failed: {error}")

    # Figures
    figures = {
        "load_ring_alone_ma": off * 1e3,
        "load_running_ma": on * 1e3,
        "tail_step_ma": (on - off) * 1e3,
        "tail_step_rise_ns": rise * 1e9,
        "vin_current_no_load_ma": quiescent * 1e3,
        "vout_no_load_v": rail_none,
        "vout_running_v": rail_running,
        "vout_full_load_v": rail_full,
        "load_regulation_mv": (rail_full - rail_none) * 1e3,
        "line_regulation_running_mv_per_v": line["running"] * 1e3,
        "line_regulation_full_load_mv_per_v": line["full"] * 1e3,
        "dropout_running_v": drops["running"][2],
        "dropout_full_load_v": drops["full"][2],
        "dropout_vin_full_load_v": drops["full"][0],
        "trough_headroom_full_load_v": corner.vin - RIPPLE_VOLTS - drops["full"][0],
    }
    labels = {"running": "psrr", "running_trough": "psrr_trough", "full_trough": "psrr_full_trough"}
    for name, (freq, gain) in rejection.items():
        try:
            for at in REJECTION_POINTS:
                figures[f"{labels[name]}_{label(at)}_db"] = rejection_db(freq, gain, at)
            worst, where = least_rejection(freq, gain, REJECTION_BAND)
        except MeasureError as error:
            sys.exit(f"regulator bench failed: rejection {name}: {error}")
        figures[f"{labels[name]}_least_db"] = worst
        figures[f"{labels[name]}_least_at_mhz"] = where / 1e6
    figures["noise_uv_rms"] = noise_rms * 1e6
    for at in NOISE_POINTS:
        figures[f"noise_{label(at)}_nv_per_rthz"] = density_at(noise_freq, noise, at) * 1e9
    figures |= {
        "start_pgood_us": pgood * 1e6,
        "start_peak_v": float(np.max(start["v(vout)"])),
        "start_settled_v": float(start["v(vout)"][-1]),
        "start_settle_us": start_settle * 1e6,
        "step_on_departure_mv": on_response[1] * 1e3,
        "step_on_settle_us": on_response[3] * 1e6,
        "step_off_departure_mv": off_response[1] * 1e3,
        "step_off_settle_us": off_response[3] * 1e6,
        "step_rail_shift_mv": (on_response[2] - on_response[0]) * 1e3,
        "step_pgood_low_v": pgood_low,
        "rail_load_on_departure_mv": follow_on[1] * 1e3,
        "rail_load_on_settle_us": follow_on[3] * 1e6,
        "rail_load_off_departure_mv": follow_off[1] * 1e3,
        "rail_load_off_settle_us": follow_off[3] * 1e6,
        "rail_load_pgood_low_v": follow_pgood,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def label(hertz):
    for unit, scale in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3)):
        if hertz >= scale:
            return f"{hertz / scale:g}{unit}"
    return f"{hertz:g}hz"


if __name__ == "__main__":
    main()
