# txclk loop and ten-cycle benches

import functools
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import (BAND_RAISES, GAIN_STATE_STOP, VMID, calibrate, pump_code, pump_current,
                               running_state, settled_frequency, successive_approximation, trim_code, vco_frequency)
from benches.noise import estimate
from benches.phase_step import LOOP_STOP, PERIOD, STEP_SIZE, corner_filter
from benches.settle import settle_run
from benches.sim import (KICKS, N, TARGET, VCO_STEP, Codes, Corner, SimulationError, reference, simulate, supplies,
                         top)
from benches.tuning import PUMP_WINDOW, calibrated_lock_gain
from measure import MeasureError
from measure.edges import crossings, differential, peak_to_peak
from measure.netlist import LV_DEVICES, flatten, lv_stress, read_netlist
from measure.phase import (correction_sign, count_error, cycle_advance, cycle_counts, lock_error, pair_edges,
                           trajectory_difference)
from measure.power import supply_power
from model.loop import LoopParameters, closed_loop_bandwidth, phase_margin, phase_step_response
from tb.simulate import SimulationError as LogicError

CYCLES = 10

# The loop runs closed from its preset for this many reference cycles before the step, so that the dividers, the
# pump and the oscillators' start have passed when the reference steps
PREFIX_CYCLES = 14

# The ten judged cycles start after twenty in lock, which the dividers' couplings need (40 to 60 ns), and the
# reference leads by 50 ps from the first of them
SETTLING_CYCLES = 20
CYCLE_OFFSET = 50e-12

# The anchor run shows the deck's first feedback edges
ANCHOR_STOP = 10e-9
ANCHOR_EDGES = 3

# Output range served by the bands
RANGE = (11.75e9, 12.25e9)


def filter_preset(volts):
    return f".ic v(xtop.vcp)={volts:.5f} v(xtop.vtune)={volts:.5f} v(xtop.xlpf.nz)={volts:.5f}"


def pump_preset(volts):
    """The phase detector reset and the pump's dump node at the pump's output, as between two reference edges.

    The operating point can leave a flip-flop of the phase detector set, or its reset loop at mid-rail. The pump then steers its up source into
    the dump node in the operating point and charges it to about 1.18 V, and the dump buffer's 10 uA takes over
    100 ns to bring it back, while every switching of the up current onto the output shares that charge."""
    nodes = {"xpfd.qup": 0.0, "xpfd.qdn": 0.0, "xpfd.qupb": "{vdd}", "xpfd.qdnb": "{vdd}", "xpfd.rstb": "{vdd}",
             "up": 0.0, "dn": 0.0, "upb": "{vdd}", "dnb": "{vdd}", "xcp.dump": f"{volts:.5f}"}
    lines = ["* phase detector reset and pump dump node"]
    for index, (node, value) in enumerate(nodes.items()):
        lines += [f".ic v(xtop.{node})={value}", f"cpump{index} xtop.{node} 0 1a"]
    return "\n".join(lines)


def start_load(node, amps):
    """A load that the operating point sees in place of the oscillators' running current, gone within 1 ns."""
    return "\n".join(["* operating-point stand-in for the oscillators' running current",
                      f"iopload {node} 0 pwl(0 {amps:.4e} 0.5n {amps:.4e} 1n 0)"])


def running_preset(state):
    """The oscillators' running state and the rail's extra load, for the operating point of a top-level deck.

    KLU refuses a preset on a node that only compact-model resistors and capacitors reach, because it finds no
    matrix element there, so each preset node also gets a 1 aF capacitor to ground."""
    lines = ["* oscillator nodes at their running averages"]
    for index, (node, volts) in enumerate(state.voltages.items()):
        lines += [f".ic v(xtop.{node})={volts:.5f}", f"cpreset{index} xtop.{node} 0 1a"]
    return "\n".join([*lines, start_load("xtop.vdd18", state.load)])


def loop_deck(corner, codes, state, stimulus):
    """The top level at the calibrated codes with its start preset, driven by the given reference source.

    Every ideal source apart from the supplies and the reference is gone within the run's first nanosecond."""
    return "\n".join([supplies(), stimulus, top(codes), KICKS, filter_preset(codes.vtune), pump_preset(codes.vtune),
                      running_preset(state)])


def reference_grid(corner, codes, state, klu=False):
    """A 500 MHz grid on the deck's own feedback edges, from a short run of the deck with the reference following fb.

    The phase detector then sees both edges together, as in lock, and the pump holds vctrl at its preset, so the
    feedback edges are those of the loop run started in phase. The dividers' first edge comes from the
    converter's start-up and falls off the grid, so it gets a reference edge of its own. Its grid partner can lie
    before the run starts, and the phase detector would then see that feedback edge alone and hold the pump on
    until the next reference edge."""
    follow = "* reference following the feedback, for the anchor run only\nerefsource refsource 0 fb 0 1\n" \
             "rrefsource refsource ref 50"
    waves, _ = simulate(corner, "anchor", loop_deck(corner, codes, state, follow), ["v(fb)"], ANCHOR_STOP, VCO_STEP,
                        klu=klu)
    edges = crossings(waves["time"], waves["v(fb)"], corner.vdd / 2, "rise")
    if len(edges) < ANCHOR_EDGES:
        raise SimulationError(f"the feedback divider gave {len(edges)} rising edges in {ANCHOR_STOP * 1e9:.0f} ns")
    grid = edges[-1] + PERIOD * np.arange(-len(edges) - 1, 400)
    departures = [edge - grid[np.argmin(abs(grid - edge))] for edge in edges]
    print(f"feedback: first edge {edges[0] * 1e9:.3f} ns, departures from the 500 MHz grid "
          f"{' '.join(f'{value * 1e12:.1f}' for value in departures)} ps", flush=True)
    return np.concatenate([[edges[0]], grid[grid > edges[0] + PERIOD / 2]])


def loop_run(corner, codes):
    """The whole transistor loop from the calibrated codes, closed for PREFIX_CYCLES, then a reference phase step."""
    state = running_state(corner, codes)
    grid = reference_grid(corner, codes, state, klu=True)

    # Step every reference edge after the prefix
    stepped = PREFIX_CYCLES + 1
    stop = grid[stepped] + LOOP_STOP
    edges = grid[grid < stop + PERIOD].copy()
    edges[stepped:] += STEP_SIZE
    print(f"loop: preset to vctrl {codes.vtune:.4f} V, closed for {PREFIX_CYCLES} reference cycles, reference "
          f"{STEP_SIZE * 1e12:.0f} ps late from {edges[stepped] * 1e9:.2f} ns, run to {stop * 1e9:.1f} ns", flush=True)
    saved = ["v(ref)", "v(fb)", "v(xtop.vtune)", "v(xtop.vcp)", "v(xtop.xlpf.nz)", "v(xtop.vdd18)"]
    deck = loop_deck(corner, codes, state, reference(edges, corner.vdd, stop))
    waves, seconds = simulate(corner, "loop", deck, saved, stop, VCO_STEP, klu=True)
    time = waves["time"]
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    vtune = np.interp(at, time, waves["v(xtop.vtune)"])
    rail = np.interp(at, time, waves["v(xtop.vdd18)"])

    # Find the first stepped edge among the paired ones
    after = at > edges[stepped] - PERIOD / 2
    if not after.any() or abs(at[after][0] - edges[stepped]) > PERIOD / 4:
        raise SimulationError(f"no paired reference edge at the step ({edges[stepped] * 1e9:.2f} ns)")
    first = int(np.argmax(after))
    before = errors[max(0, first - 4):first]
    print(f"before the step: phase error {' '.join(f'{value * 1e12:.1f}' for value in before)} ps, vctrl "
          f"{vtune[first - 1]:.4f} V, vdd18 {rail[first - 1]:.4f} V", flush=True)
    print(f"phase error at the step {errors[first] * 1e12:.1f} ps, at the end {errors[-1] * 1e12:.1f} ps; "
          f"vdd18 from {rail[0]:.4f} to {rail[-1]:.4f} V, lowest {rail.min():.4f} V", flush=True)
    last = errors[-50:]
    print(f"last 50 cycles: phase error {np.min(last) * 1e12:.2f} to {np.max(last) * 1e12:.2f} ps, mean "
          f"{np.mean(last) * 1e12:.2f} ps, {(last[-1] - last[-2]) * 1e12:+.3f} ps in the last cycle", flush=True)
    print(f"lock_error_ps = {lock_error(ref, fb, last=50) * 1e12:.3f}")
    print(f"loop_cpu_s = {seconds:.0f}")
    print(f"loop_points = {len(time)}")

    # Take the VCO's offset from N fref at the step from the feedback edges' slide over the last cycles before it
    slide = np.polyfit(at[first - 4:first], errors[first - 4:first], 1)[0]
    vco_offset = -TARGET * slide - codes.kvco * (np.mean(vtune[first - 4:first]) - vtune[first])
    print(f"VCO {vco_offset / 1e6:+.3f} MHz from N fref at the step by the feedback edges, "
          f"{codes.kvco * (vtune[first] - codes.vtune) / 1e6:+.3f} MHz by the calibrated vctrl and Kvco", flush=True)

    # Start the model at the step from the transistors' filter state, with the model bench's Kvco and Icp
    whole = at, errors, vtune
    at, errors, vtune = at[first:], errors[first:], vtune[first:]
    regular = np.abs(np.diff(at) - PERIOD) < PERIOD / 4
    if not regular.all():
        raise SimulationError("the paired reference cycles after the step are not consecutive, so the model can't "
                              "follow them")
    up, down = pump_current(corner, codes.icp, codes.vtune)
    parameters = LoopParameters(icp=(up + down) / 2, kvco=codes.kvco, **corner_filter(corner))
    voltages = [float(np.interp(at[0], time, waves[name]))
                for name in ("v(xtop.xlpf.nz)", "v(xtop.vcp)", "v(xtop.vtune)")]
    offset = errors[0] + STEP_SIZE
    _, predicted, _ = phase_step_response(parameters, STEP_SIZE, len(errors), v0=voltages, offset0=offset,
                                          df0_hz=vco_offset)
    table = corner.folder / "lock_cycles.csv"
    with open(table, "w") as handle:
        handle.write("time_s,phase_error_s,vtune_v,model_error_s\n")
        model = np.concatenate([np.full(first, np.nan), predicted])
        handle.writelines(f"{t:.6e},{e:.6e},{v:.6f},{m:.6e}\n" for t, e, v, m in zip(*whole, model))
    print(f"model: icp code {codes.icp}, Icp {parameters.icp * 1e6:.1f} uA, Kvco {parameters.kvco / 1e6:.0f} MHz/V, "
          f"step {STEP_SIZE * 1e12:.0f} ps at {at[0] * 1e9:.2f} ns after an offset of {offset * 1e12:.1f} ps, from "
          f"vctrl {voltages[2]:.4f} V; {len(model)} reference cycles written to {table.name}", flush=True)
    difference = trajectory_difference(at, errors, at, predicted, STEP_SIZE)
    print(f"model_error_pct = {difference:.2f}")


def lock_points(corner, targets):
    """Codes and loop parameters at the lock point that calibration picks for each target frequency.

    The band search runs from the operating point, as the calibration's does. The lock search then runs with the
    oscillators started from their running state, found once a corner at vmid in the band that the search picks for
    the target nearest N fref, and Kvco is the slope of its last two probes. The pump code is the logic's for the
    band, and Icp is measured with the pump held at the lock vctrl."""
    trim = trim_code(corner)
    values = corner_filter(corner)

    # Run each band and vctrl once, whichever target asks for it
    measure = functools.cache(lambda band, volts: vco_frequency(corner, band, trim, volts))
    nearest = min(targets, key=lambda target: abs(target - TARGET))
    band, _ = successive_approximation(lambda code: measure(code, None), 4, nearest, BAND_RAISES)
    state = running_state(corner, Codes(band=band, trim=trim, vtune=VMID), GAIN_STATE_STOP)
    settled_run = lambda band, volts: settled_frequency(corner, band, trim, volts, state)

    # Calibrate to each target, then take the pump at its lock point
    points = []
    for target in targets:
        band, vtune, kvco = calibrated_lock_gain(measure, target, settled_run)
        if not PUMP_WINDOW[0] <= vtune <= PUMP_WINDOW[1]:
            raise SimulationError(f"calibration for {target / 1e9:.3f} GHz ends in band {band} with vctrl "
                                  f"{vtune:.3f} V, outside the pump window")
        icp = pump_code(band)
        up, down = pump_current(corner, icp, vtune)
        parameters = LoopParameters(icp=(up + down) / 2, kvco=kvco, **values)
        print(f"lock point {target / 1e9:.3f} GHz: band {band}, vctrl {vtune:.3f} V in the running state, "
              f"settled Kvco {kvco / 1e6:.0f} MHz/V, icp code {icp}, Icp {parameters.icp * 1e6:.1f} uA", flush=True)
        points.append((Codes(band=band, trim=trim, icp=icp, vtune=vtune, kvco=kvco), parameters))
    print(f"{measure.cache_info().misses} VCO runs from the operating point, "
          f"{settled_frequency.cache_info().misses} from the running state", flush=True)
    return points


def model_run(corner):
    """Loop bandwidth and phase margin at each lock point that calibration can pick across the output range."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    results = []
    for codes, parameters in lock_points(corner, (RANGE[0], TARGET, RANGE[1])):
        try:
            bandwidth, margin = closed_loop_bandwidth(parameters) / 1e6, phase_margin(parameters)
        except ValueError as error:
            raise SimulationError(f"the loop model fails in band {codes.band}: {error}") from None
        print(f"loop_bw_mhz = {bandwidth:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
        results.append((bandwidth, margin))

    # Report the spread
    bandwidths, margins = [result[0] for result in results], [result[1] for result in results]
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"bandwidth {min(bandwidths):.3f} to {max(bandwidths):.3f} MHz, phase margin {min(margins):.2f} to "
          f"{max(margins):.2f} deg over the three lock points; {seconds:.0f} s of simulator CPU", flush=True)


def jitter_run(corner):
    """Random and supply-induced jitter at the 12 GHz lock point."""
    (codes, parameters), = lock_points(corner, (TARGET,))
    rj, sij = estimate(corner, codes, parameters)
    print(f"rj_ps = {rj:.4f}")
    print(f"sij_ps = {sij:.4f}")


def locktime_run(corner):
    """The regulator's cold start on transistors, then the logic's calibration and lock around the model, with the
    logic's pgood following the rail's transistor response to each of its vco_en edges.

    The logic runs on ring and band tables made in this run from the corner's netlists (tb/tables.py): the ring at
    the codes that the trim search visits and the VCO at the bands and vctrl points that the band search and the
    vwin rule can reach, with every other code and point fitted."""
    from benches.rail import rail_response
    from benches.tables import TableError, bench_tables
    from tb.locktime import lock_results

    begin = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    start, schedule = rail_response(corner)
    try:
        tables = bench_tables(corner, corner.folder / "tables")
    except TableError as error:
        raise SimulationError(f"tables: {error}") from None
    simulated = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin

    # Run the logic with the rail's pgood schedule
    results = lock_results(corner.name, tables.parent, pgood_response=schedule)
    if len(results) != 3:
        raise SimulationError(f"the lock-time run at {corner.name} gave {len(results)} results, not 3")
    for result in results:
        if not result["passed"] or result["lock_time_us"] is None:
            raise SimulationError(f"{result['name']} did not lock: {result['notes']}")
    calibration = max(result["lock_time_us"] for result in results)
    print(f"cold start {start * 1e6:.3f} us to pgood, then {calibration:.3f} us of calibration and lock in the logic "
          f"(worst target); restarts " + ", ".join(f"{result['restarts']} at {result['name']}" for result in results),
          flush=True)
    print(f"{simulated:.0f} s of simulator CPU, "
          f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin - simulated:.0f} s in the logic's runs",
          flush=True)
    print(f"lock_time_us = {start * 1e6 + calibration:.3f}")


def divided_cycles(at, errors, tank, first, last):
    """VCO cycles between consecutive feedback edges, for the paired reference edges from first to last."""
    inside = (at > first - PERIOD / 4) & (at < last + PERIOD / 4)
    expected = round((last - first) / PERIOD) + 1
    if np.count_nonzero(inside) != expected:
        raise SimulationError(f"{np.count_nonzero(inside)} of {expected} reference edges from {first * 1e9:.2f} ns "
                              f"have a feedback edge")
    divided = at[inside] + errors[inside]
    cycles = cycle_advance(divided, tank)
    return cycles, np.sum(cycles) / (divided[-1] - divided[0]) - TARGET


def cycles_run(corner, codes):
    """Ten reference cycles on transistors, after twenty in lock that let the dividers and the start settle.

    The reference leads by 50 ps from the first judged edge, so that the pump must act."""
    state = running_state(corner, codes)

    # Solve both runs with KLU, as the loop bench does
    grid = reference_grid(corner, codes, state, klu=True)
    total = SETTLING_CYCLES + CYCLES
    stop = grid[0] + (total + 1.5) * PERIOD
    edges = grid[:total + 3].copy()
    edges[SETTLING_CYCLES:] -= CYCLE_OFFSET
    netlist = "\n".join([read_netlist(str(corner.netlist)), read_netlist(str(ROOT / "blocks/txclk.sp")), top(codes)])
    devices = [device for device in flatten(netlist, "xtop") if device[1].lower() in LV_DEVICES]
    nodes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
    saved = ["v(ref)", "v(fb)", "v(clk_p)", "v(clk_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.xlpf.nz)", "i(vvin)",
             "i(vvdd)", *(f"v({node})" for node in nodes)]
    deck = loop_deck(corner, codes, state, reference(edges, corner.vdd, stop))
    waves, seconds = simulate(corner, "cycles", deck, saved, stop, VCO_STEP, klu=True)
    time = waves["time"]
    print(f"step_cost_ms = {seconds / len(time) * 1e3:.3f}")

    # Judge the last ten reference cycles
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    if len(ref) < total + 1:
        raise SimulationError(f"the run holds {len(ref)} reference edges, fewer than {total + 1}")
    judged = ref[SETTLING_CYCLES:total + 1]
    start, end = judged[0], judged[-1]
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    tank = crossings(time, differential(waves["v(xtop.tank_p)"], waves["v(xtop.tank_n)"]), 0.0, "rise")

    # Show the lock over the last ten settling cycles, before the reference leads
    settled_edges = ref[SETTLING_CYCLES - CYCLES:SETTLING_CYCLES + 1]
    cycles, offset = divided_cycles(at, errors, tank, settled_edges[0], settled_edges[-1])
    near = (at > settled_edges[0] - PERIOD / 4) & (at < settled_edges[-1] + PERIOD / 4)
    print(f"in lock before the reference offset: VCO {offset / 1e6:+.3f} MHz from N fref on average, phase error "
          f"{' '.join(f'{value * 1e12:.1f}' for value in errors[near])} ps", flush=True)

    # Count VCO cycles between consecutive feedback edges of the judged cycles, unrounded
    cycles, offset = divided_cycles(at, errors, tank, start, end)
    inside = (at > start - PERIOD / 4) & (at < end + PERIOD / 4)
    print(f"VCO cycles between feedback edges: {' '.join(f'{value:.4f}' for value in cycles)}; VCO edges in each "
          f"reference cycle: {' '.join(str(count) for count in cycle_counts(judged, tank))}", flush=True)
    print(f"count_error = {count_error(cycles, N)}")

    # Compare the frequency error with the model's answer to the reference offset
    up, down = pump_current(corner, codes.icp, codes.vtune)
    parameters = LoopParameters(icp=(up + down) / 2, kvco=codes.kvco, **corner_filter(corner))
    _, predicted, _ = phase_step_response(parameters, -CYCLE_OFFSET, CYCLES + 1)
    expected = -TARGET * (predicted[-1] - predicted[0]) / (CYCLES * PERIOD)
    print(f"judged cycles: VCO {offset / 1e6:+.3f} MHz from N fref on average, {expected / 1e6:+.3f} MHz of it "
          f"expected from the model's answer to the {CYCLE_OFFSET * 1e12:.0f} ps reference offset; phase error "
          f"{errors[inside][0] * 1e12:.1f} to {errors[inside][-1] * 1e12:.1f} ps (model "
          f"{predicted[0] * 1e12:.1f} to {predicted[-1] * 1e12:.1f} ps)", flush=True)

    # Judge the pump's correction by the charge on C1
    inside = (at > start - PERIOD / 4) & (at < end - PERIOD / 4)
    integral = waves["v(xtop.xlpf.nz)"]
    change = np.interp(end, time, integral) - np.interp(start, time, integral)
    print(f"phase error {np.mean(errors[inside]) * 1e12:.1f} ps, C1 moved {change * 1e6:.1f} uV over the ten cycles",
          flush=True)
    print(f"correction_sign = {correction_sign(np.mean(errors[inside]), change, +1)}")

    # Power of both inputs over whole reference cycles
    vin_power = supply_power(time, corner.vin, waves["i(vvin)"], start, end)
    vdd_power = supply_power(time, corner.vdd, waves["i(vvdd)"], start, end)
    print(f"vin {vin_power * 1e3:.2f} mW, vdd {vdd_power * 1e3:.2f} mW", flush=True)
    print(f"power_mw = {(vin_power + vdd_power) * 1e3:.3f}")

    # Stress over the whole run, start-up included
    volts, device, pair = lv_stress(devices, waves)
    print(f"largest lv stress {volts:.3f} V on {device} between {pair[0]} and {pair[1]}", flush=True)
    print(f"lv_stress_v = {volts:.4f}")
    swing = peak_to_peak(time, differential(waves["v(clk_p)"], waves["v(clk_n)"]), start, end)
    print(f"out_swing_mv = {swing * 1e3:.1f}")


def main():
    alone = {"model": model_run, "jitter": jitter_run, "locktime": locktime_run}
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "cycles", "settle", *alone):
        sys.exit("usage: loop.py loop|cycles|settle|model|jitter|locktime")
    try:
        corner = Corner()
        print(f"{sys.argv[1]} bench at {corner.name}: vdd {corner.vdd} V, vin {corner.vin} V", flush=True)
        if sys.argv[1] in alone:
            alone[sys.argv[1]](corner)
            return
        codes = calibrate(corner)
        print(f"codes: band {codes.band}, trim {codes.trim}, icp {codes.icp}, vctrl {codes.vtune:.3f} V, "
              f"Kvco {codes.kvco / 1e6:.0f} MHz/V", flush=True)
        if sys.argv[1] == "settle":
            settle_run(corner, codes)
            return
        (loop_run if sys.argv[1] == "loop" else cycles_run)(corner, codes)
    except (MeasureError, SimulationError, LogicError) as error:
        sys.exit(f"{sys.argv[1]} bench failed: {error}")


if __name__ == "__main__":
    main()
