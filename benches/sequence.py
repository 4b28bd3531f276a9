# txclk sequence bench

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import RING_STEP, VMID, RunningState, held_nodes, oscillator, settled, trim_code
from benches.loop import filter_preset, pump_preset, running_preset
from benches.regulator import moving_mean
from benches.sim import KICKS, PORTS, VCO_STEP, Codes, Corner, SimulationError, quiet_reference, simulate, supplies, top
from measure import MeasureError
from measure.checks import finite_number, waveform
from measure.edges import crossings, differential, frequency
from measure.netlist import LV_DEVICES, flatten, lv_stress, read_netlist

# The logic raises vco_en as the trim search ends, with the first band probe (band 8) applied on the same clock and
# preset high, and lowers it with preset high when an attempt fails, at the latest during that probe if the rise
# pulls the rail out of pgood. Both edges are run at those codes.
FIRST_BAND = 8

# Each run starts in its oscillators' state and the edge comes once the rail has been steady for a whole span
EDGE_AT = 60e-9
BEFORE = 50e-9
AFTER = 60e-9

# Twice the VCO step gave the rise run's rail figures within 0.1 mV and its lv stress within 0.3 mV of those at the
# VCO step, in 556 s of CPU against 944 s (tt, steered tail, hand-run of the bench's deck)
EDGE_STEP = 2 * VCO_STEP

# A state run of 24 ns gave the running gain within 1% of the 60 ns one, at 40% of its cost. The fall run's rail
# still drifts before its edge from that state (doc/notes/sequence-bench.md).
STATE_STOP = 24e-9

# The bias block's own nodes start from the operating point
FREE_PREFIX = "xbias."

# The logic's flip-flop drives vco_en through a buffer: a 60 ps edge through 100 ohm
FLOP_RISE = 60e-12
FLOP_OHMS = 100

# The rail is back once its mean over one feedback period stays within BAND of its level for HOLD. A rail that is
# still moving away from its level must also stay within BAND on its trend over the hold until TREND_UNTIL after the
# edge, since the regulator's answer to a load step peaks some 0.3 us after it (doc/notes/ldo-tail-step.md), far
# beyond an affordable run. GRID is the even grid on which the trend is fitted.
BAND = 5e-3
HOLD = 20e-9
AVERAGE = 2e-9
TREND_UNTIL = 0.3e-6
GRID = 10e-12

# The tank's peak-to-peak in 1 ns bins: started at 90% of its swing at the run's end, stopped at 10% of its swing
# before the edge
ENVELOPE_BIN = 1e-9
STARTED = 0.9
STOPPED = 0.1
LEAST_SWING = 0.2


@dataclass
class Edge:
    name: str
    rising: bool


EDGES = (Edge("rise", True), Edge("fall", False))


class RailNotBack(MeasureError):
    """A run that ends before the rail is back within its band."""


@dataclass
class Span:
    """A judged span: from BEFORE ahead of the edge until the end of the hold that shows the rail back."""
    start: float
    settled: float
    back: float | None
    stop: float
    level: float


# Spans

def rail_level(time, rail, edge, before=BEFORE):
    """The rail's mean over the span before the edge."""
    time, rail = waveform(time, rail, "vdd18")
    start = finite_number(edge, "edge") - before
    if start < time[0]:
        raise MeasureError(f"the run starts {(time[0] - start) * 1e9:.2f} ns after the span before the edge")
    grid = np.union1d(time[(time > start) & (time < edge)], [start, edge])
    return float(np.trapezoid(np.interp(grid, time, rail), grid) / before)


def envelope(time, signal, start, width=ENVELOPE_BIN):
    """Peak-to-peak of the signal in consecutive bins from start, with the end time of each bin."""
    time, signal = waveform(time, signal, "tank")
    ends = np.arange(start + width, time[-1] + width * 1e-6, width)
    if not ends.size:
        raise MeasureError(f"no whole {width * 1e9:.1f} ns bin after {start * 1e9:.2f} ns")
    swings = []
    for end in ends:
        inside = (time >= end - width) & (time <= end)
        if inside.sum() < 2:
            raise MeasureError(f"fewer than two points in the bin ending at {end * 1e9:.2f} ns")
        swings.append(float(np.ptp(signal[inside])))
    return ends, np.array(swings)


def oscillator_settled(time, tank, edge, rising):
    """The time at which the VCO's own start (rising vco_en) or stop (falling vco_en) has passed."""
    if rising:
        ends, swings = envelope(time, tank, edge)
        final = swings[-1]
        if final < LEAST_SWING:
            raise MeasureError(f"the tank swings {final * 1e3:.0f} mV at the run's end, so the VCO did not start")
        return float(ends[np.argmax(swings >= STARTED * final)])
    ends, swings = envelope(time, tank, edge - 10 * ENVELOPE_BIN)
    running = np.min(swings[ends <= edge])
    if running < LEAST_SWING:
        raise MeasureError(f"the tank swings {running * 1e3:.0f} mV before the edge, so the VCO was not running")
    after = (ends > edge) & (swings < STOPPED * running)
    if not after.any():
        raise MeasureError(f"the tank still swings {swings[-1] * 1e3:.0f} mV at the run's end, so the VCO did not stop")
    return float(ends[np.argmax(after)])


def rail_back(time, rail, level, after, edge, band=BAND, hold=HOLD, width=AVERAGE, name="edge"):
    """The first time from `after` on at which the rail's mean over width stays within band of level for hold, and
    its trend over the hold, if it leads away from the level, stays within band until TREND_UNTIL after the edge.

    A run that ends before that fails, with the rail's distance from its level and its trend at the end."""
    at, mean = moving_mean(time, rail, width)
    level = finite_number(level, "level")

    # Resample the mean on an even grid, so that each window's fit comes from running sums
    grid = np.arange(at[0], at[-1], GRID)
    if grid.size < 2:
        raise MeasureError(f"the rail's mean spans {(at[-1] - at[0]) * 1e9:.3f} ns, too short to judge")
    error = np.interp(grid, at, mean) - level
    count = int(round(hold / GRID)) + 1
    outside = np.concatenate([[0], np.cumsum(np.abs(error) > band)])
    x = grid - grid[0]
    sums = [np.concatenate([[0.0], np.cumsum(values)]) for values in (x, error, x * x, x * error)]
    starts = np.arange(0, grid.size - count + 1)
    window = [total[starts + count] - total[starts] for total in sums]
    slope = (count * window[3] - window[0] * window[1]) / (count * window[2] - window[0] ** 2)
    last = error[starts + count - 1]
    remaining = np.maximum(edge + TREND_UNTIL - grid[starts + count - 1], 0.0)
    away = np.sign(slope) == np.sign(last)
    carried = np.abs(last + slope * remaining) <= band
    good = (outside[starts + count] == outside[starts]) & (~away | carried) & (grid[starts] >= after)
    if good.any():
        return float(grid[starts[np.argmax(good)]])
    trend = slope[-1] * 1e-6 if starts.size else float("nan")
    raise RailNotBack(f"{name}: the run ends {time[-1] * 1e9:.1f} ns in, with vdd18 {error[-1] * 1e3:+.1f} mV from "
                      f"its level of {level:.4f} V and moving by {trend:+.3f} mV/ns, before it has stayed within "
                      f"{band * 1e3:.0f} mV for {hold * 1e9:.0f} ns on a course that keeps it there until "
                      f"{TREND_UNTIL * 1e6:.1f} us after the edge")


def falls(time, signal, start, stop, level):
    """Number of falls of a logic signal through level between start and stop. It must be high at start."""
    time, signal = waveform(time, signal, "pgood")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the span {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    if np.interp(start, time, signal) <= level:
        raise MeasureError(f"pgood is low at {start * 1e9:.2f} ns, the start of the span")
    edges = crossings(time, signal, level, "fall")
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def judge_span(time, rail, tank, edge, rising, name="edge"):
    """The span of one edge and None, or, when the rail is not back by the run's end, the span to the run's end and
    the reason."""
    time, rail = waveform(time, rail, "vdd18")
    level = rail_level(time, rail, edge)
    settled_at = oscillator_settled(time, tank, edge, rising)
    try:
        back = rail_back(time, rail, level, max(edge, settled_at), edge, name=name)
    except RailNotBack as error:
        return Span(edge - BEFORE, settled_at, None, float(time[-1]), level), str(error)
    return Span(edge - BEFORE, settled_at, back, back + HOLD, level), None


def span_figures(time, rail, span):
    """Lowest and highest vdd18 over a span, as simulated and as averaged over one feedback period."""
    time, rail = waveform(time, rail, "vdd18")
    inside = (time >= span.start) & (time <= span.stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {span.start * 1e9:.2f} to {span.stop * 1e9:.2f} ns")
    at, mean = moving_mean(time, rail, AVERAGE)
    averaged = (at >= span.start) & (at <= span.stop)
    return (float(rail[inside].min()), float(rail[inside].max()), float(mean[averaged].min()),
            float(mean[averaged].max()))


# Decks

def control_top(codes):
    """The top instance at the logic's codes with preset high and vco_en on a net of its own."""
    words = top(codes, vco_en=0, preset=1).split()
    words[1 + PORTS.index("vco_en")] = "vco_en"
    return " ".join(words)


def flop(edge, vdd, at=EDGE_AT):
    """The logic's vco_en edge from vdd through the driver's resistance."""
    low, high = (0.0, vdd) if edge.rising else (vdd, 0.0)
    return "\n".join([f"* vco_en {edge.name} from the logic",
                      f"vflop flop 0 pwl(0 {low:g} {at - FLOP_RISE / 2:.6e} {low:g} {at + FLOP_RISE / 2:.6e} {high:g})",
                      f"rflop flop vco_en {FLOP_OHMS}"])


def kicks(tank):
    """The top level's start-up kicks and divider states, without the tank's kick when the VCO starts off."""
    return "\n".join(line for line in KICKS.split("\n") if tank or not line.startswith("ikicktank"))


def sequence_deck(corner, codes, state, edge):
    return "\n".join([supplies(), quiet_reference(), control_top(codes), kicks(not edge.rising), filter_preset(VMID),
                      pump_preset(VMID), running_preset(state), flop(edge, corner.vdd)])


# States

def oscillator_state(corner, codes, vco_en, stop=STATE_STOP):
    """The state of the bias lines, VCO, buffer and ring running with vco_en at the given level, and the rail's
    extra load.

    As calibrate.find_running_state, with the averages taken over whole ring cycles while the tank rests, and with
    the bias block's own nodes left to the operating point. Preset from the state run's averages, those nodes put
    vref 0.65% and vdd18 12 mV high in the operating point at tt, and the rail then drifted by 0.2 mV/ns towards
    its level, which hid the edge's own figures."""
    label = "running" if vco_en else "idle"
    body = oscillator(codes, vco_en=vco_en, vtune=VMID, sense=True)
    waves, _ = simulate(corner, f"{label}_rest", body, ["i(vsense)", "v(vdd18)"], 10e-12, 1e-12, top_level=False)
    volts = float(waves["v(vdd18)"][0])

    # Run the loads from a source at that voltage
    held = body.replace("vsense vdd18_out vdd18 0", f"vsense held vdd18 0\nvheld held 0 {volts:.5f}")
    devices = flatten("\n".join([read_netlist(str(corner.netlist)), held]), "")
    nodes = [node for node in held_nodes(devices) if not node.startswith(FREE_PREFIX)]
    pair = ("tank_p", "tank_n") if vco_en else ("div3_p", "div3_n")
    saved = ["i(vsense)", *(f"v({node})" for node in pair), *(f"v({node})" for node in nodes)]
    waves, _ = simulate(corner, f"{label}_held", held, list(dict.fromkeys(saved)), stop,
                        2 * VCO_STEP if vco_en else RING_STEP, top_level=False)
    time = waves["time"]
    edges = crossings(time, differential(*(waves[f"v({node})"] for node in pair)), 0.0, "rise")

    # Average over whole cycles in three windows
    bounds = []
    for index in range(3):
        inside = edges[(edges >= stop * (index + 1) / 4) & (edges <= stop * (index + 2) / 4)]
        if len(inside) < 8:
            raise SimulationError(f"{pair[0]} gave {len(inside)} rising crossings in window {index + 1} of the "
                                  f"{label} state run")
        bounds.append((inside[0], inside[-1]))

    def average(name):
        values = []
        for low, high in bounds:
            window = (time >= low) & (time <= high)
            values.append(float(np.trapezoid(waves[name][window], time[window]) / (high - low)))
        return settled(values)

    voltages = {node: average(f"v({node})") for node in nodes}
    running = average("i(vsense)")

    # Draw the operating point with those nodes preset
    preset = "\n".join([body, *(f".ic v({node})={value:.5f}" for node, value in voltages.items())])
    waves, _ = simulate(corner, f"{label}_preset", preset, ["i(vsense)", "v(vdd18)"], 10e-12, 1e-12, top_level=False)
    rest = float(waves["i(vsense)"][0])
    load = running - rest
    if not -2e-3 <= load <= 5e-3:
        raise SimulationError(f"the rail's extra {label} load comes out at {load * 1e3:.3f} mA, outside -2 to 5 mA")
    print(f"vco_en {'high' if vco_en else 'low'}, vdd18 at {volts:.4f} V ({waves['v(vdd18)'][0]:.4f} V preset): "
          f"{len(nodes)} nodes preset, load {rest * 1e3:.3f} mA in the operating point, {running * 1e3:.3f} mA "
          f"running, {load * 1e3:.3f} mA more", flush=True)
    return RunningState(voltages=voltages, load=load)


# Runs

def edge_run(corner, codes, edge, nodes):
    """One vco_en edge on the whole top level: its waveforms from the span's start, its span, and None or, when the
    rail is not back by the run's end, the reason."""
    state = oscillator_state(corner, codes, vco_en=0 if edge.rising else 1)
    saved = ["v(xtop.vdd18)", "v(pgood)", "v(vco_en)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.div3_p)",
             "v(xtop.div3_n)", "i(vvin)", *(f"v({node})" for node in nodes)]
    saved = list(dict.fromkeys(saved))
    waves, seconds = simulate(corner, f"vco_en_{edge.name}", sequence_deck(corner, codes, state, edge), saved,
                              EDGE_AT + AFTER, EDGE_STEP, klu=True)
    time = waves["time"]
    rail = waves["v(xtop.vdd18)"]
    tank = differential(waves["v(xtop.tank_p)"], waves["v(xtop.tank_n)"])
    ring = differential(waves["v(xtop.div3_p)"], waves["v(xtop.div3_n)"])
    ahead = EDGE_AT - BEFORE
    print(f"{edge.name}: {len(time)} points in {seconds:.1f} s of CPU; ring "
          f"{frequency(time, ring, 0.0, start=ahead, stop=EDGE_AT) / 1e9:.4f} GHz before the edge, vin "
          f"{-np.mean(waves['i(vvin)'][(time >= ahead) & (time <= EDGE_AT)]) * 1e3:.2f} mA before and "
          f"{-np.mean(waves['i(vvin)'][time >= time[-1] - 10e-9]) * 1e3:.2f} mA in the last 10 ns", flush=True)
    print(f"{edge.name}: vdd18 {rail[0]:.4f} V at the start, {rail[-1]:.4f} V at {time[-1] * 1e9:.1f} ns", flush=True)

    # Judge the span, or keep what the run holds for the report
    span, message = judge_span(time, rail, tank, EDGE_AT, edge.rising, name=f"vco_en {edge.name}")
    change = "started" if edge.rising else "stopped"
    back = "not back" if span.back is None else f"back from {(span.back - EDGE_AT) * 1e9:.1f} ns after the edge"
    print(f"{edge.name}: level {span.level:.4f} V before the edge, VCO {change} {(span.settled - EDGE_AT) * 1e9:.1f} "
          f"ns after it, rail {back}", flush=True)
    first = max(0, int(np.searchsorted(time, span.start, side="right")) - 1)
    return {key: values[first:] for key, values in waves.items()}, span, message, seconds


def main():
    try:
        corner = Corner()
        print(f"sequence bench at {corner.name}: vdd {corner.vdd} V, vin {corner.vin} V", flush=True)
        codes = Codes(band=FIRST_BAND, trim=trim_code(corner), vtune=VMID)
        print(f"codes at both edges: trim {codes.trim}, band {codes.band}, preset high to vmid", flush=True)
        netlist = "\n".join([read_netlist(str(corner.netlist)), read_netlist(str(ROOT / "blocks/txclk.sp")),
                             control_top(codes)])
        devices = [device for device in flatten(netlist, "xtop") if device[1].lower() in LV_DEVICES]
        nodes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
        print(f"{len(devices)} sg13_lv devices on {len(nodes)} nodes", flush=True)

        lows, highs, pgood, stress, failures, total = [], [], 0, [], [], 0.0
        for edge in EDGES:
            waves, span, message, seconds = edge_run(corner, codes, edge, nodes)
            total += seconds
            time = waves["time"]
            low, high, mean_low, mean_high = span_figures(time, waves["v(xtop.vdd18)"], span)
            count = falls(time, waves["v(pgood)"], span.start, span.stop, corner.vdd / 2)
            inside = time <= span.stop
            volts, path, pair = lv_stress(devices, {key: values[inside] for key, values in waves.items()})
            label = "span" if message is None else "unfinished span"
            print(f"{edge.name}: {label} {span.start * 1e9:.1f} to {span.stop * 1e9:.1f} ns, vdd18 {low:.4f} to "
                  f"{high:.4f} V ({mean_low:.4f} to {mean_high:.4f} V averaged), {count} pgood falls, lv stress "
                  f"{volts:.3f} V on {path} between {pair[0]} and {pair[1]}", flush=True)
            lows.append(low)
            highs.append(high)
            pgood += count
            stress.append(volts)
            if message:
                failures.append(message)
        print(f"{total:.1f} s of CPU in the two edge runs", flush=True)
        if failures:
            raise SimulationError("; ".join(failures))
        print(f"rail_low_v = {min(lows):.4f}")
        print(f"rail_high_v = {max(highs):.4f}")
        print(f"pgood_falls = {pgood}")
        print(f"lv_stress_v = {max(stress):.4f}")
    except (MeasureError, SimulationError) as error:
        sys.exit(f"sequence bench failed: {error}")


if __name__ == "__main__":
    main()
