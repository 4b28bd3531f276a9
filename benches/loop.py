# txclk loop and ten-cycle benches

import functools
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import (BAND_RAISES, GAIN_STATE_STOP, VMID, calibrate, filter_values, pump_code, pump_current,
                               rail_start, running_state, settled, settled_frequency, successive_approximation,
                               trim_code, vco_frequency)
from benches.noise import estimate
from benches.sim import (FREF, KICKS, N, TARGET, VCO_STEP, Codes, Corner, SimulationError, quiet_reference,
                         reference, running_load, simulate, supplies, top)
from benches.tuning import PUMP_WINDOW, calibrated_lock_gain
from measure import MeasureError
from measure.edges import crossings, differential, frequency, peak_to_peak
from measure.netlist import LV_DEVICES, flatten, lv_stress, read_netlist
from measure.phase import (correction_sign, count_error, cycle_advance, cycle_counts, lock_error, pair_edges,
                           trajectory_difference)
from measure.power import supply_power
from measure.rail import replay
from model.loop import LoopParameters, closed_loop_bandwidth, phase_margin, phase_step_response
from tb.locktime import lock_time_us
from tb.simulate import SimulationError as LogicError

PERIOD = 1 / FREF
STEP_SIZE = 200e-12
CYCLES = 10

# The model settles a 200 ps step to a tail under 15 ps within 60 reference cycles at tt, and the last 50 are judged
LOOP_STOP = 0.225e-6

# The ten judged cycles start after ten in lock, and the reference leads by 50 ps so that the pump must act
SETTLING_CYCLES = 10
CYCLE_OFFSET = 50e-12

# Lock-point run: the filter held at two values, each long enough for the ILFD to pull in. vctrl follows the
# second value through R3 and C3 with its varactor load, about 3 ns, so the second frequency is read from 9 ns on.
FIRST_HOLD = 12e-9
SECOND_HOLD = 14e-9
SECOND_SETTLE = 9e-9
LOCK_PROBE = 0.02

# At a held vctrl the VCO still slows by about 2.3 MHz over the first 35 ns as the oscillators' bias settles, so the
# loop's lock point holds for 30 ns and carries the frequency of three windows from 6 ns on to its end value
LOOP_FIRST_HOLD = 30e-9
DRIFT_FROM = 6e-9

# The held rail's current is carried past its run as one exponential fitted from 16 ns on, for four time constants
RAIL_TAIL_FROM = 16e-9
RAIL_TAIL_SPAN = 4

# Output range served by the bands
RANGE = (11.75e9, 12.25e9)


@dataclass
class LockPoint:
    vtune: float
    kvco: float
    state: object
    grid: np.ndarray
    rail_draw: list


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


def running_preset(state):
    """The oscillators' running state and the rail's extra load, for the operating point of a top-level deck.

    KLU refuses a preset on a node that only compact-model resistors and capacitors reach, because it finds no
    matrix element there, so each preset node also gets a 1 aF capacitor to ground."""
    lines = ["* oscillator nodes at their running averages"]
    for index, (node, volts) in enumerate(state.voltages.items()):
        lines += [f".ic v(xtop.{node})={volts:.5f}", f"cpreset{index} xtop.{node} 0 1a"]
    return "\n".join([*lines, running_load("xtop.vdd18", state.load)])


def lock_point(corner, codes, klu=False, first_hold=FIRST_HOLD, replay_rail=False):
    """The vctrl that holds the VCO at N fref in the loop's own deck, its local gain, and a reference grid.

    The filter is held at the calibrated vctrl and then 20 mV away, with the oscillators and the rail preset to
    their running state. The grid is anchored on the feedback edges of the first hold. A first hold longer than
    FIRST_HOLD reads the frequency in three windows and carries it to its end value."""
    state = running_state(corner, codes)
    first = codes.vtune
    second = first + (LOCK_PROBE if first < 0.7 else -LOCK_PROBE)
    stop = first_hold + SECOND_HOLD
    # Force the pump's output, not vctrl itself, so that the varactor sees the loop filter at the tank frequency as
    # it does in the loop. An ideal source on vctrl reads the VCO 7 MHz fast at tt.
    force = f"vforce xtop.vcp 0 pwl(0 {first:.5f} {first_hold - 0.1e-9:.4e} {first:.5f} {first_hold:.4e} {second:.5f})"
    body = "\n".join([supplies(), quiet_reference(), top(codes, vco_en=1, preset=1), force, KICKS,
                      running_preset(state)])

    # Hold vdd18 at the regulator's operating-point voltage, where the loop's rail returns to after the start. On its
    # own the rail sags by about 5 mV in the first 20 ns and takes some 200 ns to come back (regulator crossover
    # near 0.2 MHz), and the VCO pushes by about -0.3 MHz/mV, so a lock point read on the sagging rail lies low.
    rest, _ = simulate(corner, "lock_point_rest", body, ["v(xtop.vdd18)"], 10e-12, 1e-12, klu=klu)
    rail = float(rest["v(xtop.vdd18)"][0])
    body += f"\n* rail held at its operating point\nvrailhold xtop.vdd18 0 {rail:.5f}"
    waves, _ = simulate(corner, "lock_point", body,
                        ["v(fb)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.vdd18)", "i(vrailhold)"],
                        stop, VCO_STEP, klu=klu)
    time = waves["time"]
    tank = differential(waves["v(xtop.tank_p)"], waves["v(xtop.tank_n)"])
    if first_hold > FIRST_HOLD:
        bounds = np.linspace(DRIFT_FROM, first_hold - 0.2e-9, 4)
        windows = [frequency(time, tank, 0.0, start=low, stop=high) for low, high in zip(bounds[:-1], bounds[1:])]
        low, near = settled(windows), windows[-1]
        print(f"first hold: {' '.join(f'{(value - TARGET) / 1e6:+.3f}' for value in windows)} MHz from N fref in "
              f"three windows from {DRIFT_FROM * 1e9:.0f} ns, {(low - TARGET) / 1e6:+.3f} MHz at the end", flush=True)
    else:
        low = near = frequency(time, tank, 0.0, start=first_hold - 8e-9, stop=first_hold - 0.2e-9)
    high = frequency(time, tank, 0.0, start=first_hold + SECOND_SETTLE, stop=stop)
    kvco = (high - near) / (second - first)
    if not np.isfinite(kvco) or kvco <= 0:
        raise SimulationError(f"the VCO does not tune between {first:.4f} and {second:.4f} V in the loop's deck")
    vtune = first + (TARGET - low) / kvco
    print(f"lock point: {low / 1e9:.5f} GHz at {first:.4f} V, {high / 1e9:.5f} GHz at {second:.4f} V, "
          f"{TARGET / 1e9:.3f} GHz at {vtune:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V there; vdd18 held at {rail:.4f} V",
          flush=True)

    # Anchor a 500 MHz grid on the last feedback edge of the first hold
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    edges = fb[fb < first_hold]
    if len(edges) < 4:
        raise SimulationError(f"the feedback divider gave {len(edges)} rising edges in {first_hold * 1e9:.0f} ns")
    grid = edges[-1] + PERIOD * np.arange(-len(edges) - 1, 400)
    departures = [edge - grid[np.argmin(abs(grid - edge))] for edge in edges]
    print(f"feedback: first edge {edges[0] * 1e9:.3f} ns, departures from the 500 MHz grid "
          f"{' '.join(f'{value * 1e12:.1f}' for value in departures)} ps", flush=True)

    # Pair the dividers' first edge with a reference edge of its own, since it comes from the converter's start-up
    # and falls off the grid. Its grid partner can lie before the run starts, and the phase detector would then
    # see that feedback edge alone and hold the pump on until the next reference edge.
    grid = np.concatenate([[edges[0]], grid[grid > edges[0] + PERIOD / 2]])

    # Take the oscillators' start transient from the source that held the rail, to replay it in the loop
    if not replay_rail:
        return LockPoint(vtune=vtune, kvco=kvco, state=state, grid=grid, rail_draw=[])
    try:
        windows = np.concatenate([np.arange(0, 2e-9, 0.25e-9), np.arange(2e-9, 6e-9, 0.5e-9),
                                  np.arange(6e-9, stop - 0.5e-9, 1e-9), [time[-1]]])
        draw, tau = replay(time, waves["i(vrailhold)"], windows, RAIL_TAIL_FROM, RAIL_TAIL_SPAN)
    except MeasureError as error:
        raise SimulationError(f"the held rail's current can't be replayed: {error}") from None
    peak = min(amps for _, amps in draw)
    print(f"held rail: the oscillators drew up to {-peak * 1e3:.3f} mA over their running load, "
          f"{-draw[-2 * RAIL_TAIL_SPAN - 2][1] * 1e3:.3f} mA at {stop * 1e9:.0f} ns, decaying over {tau * 1e9:.1f} ns",
          flush=True)
    return LockPoint(vtune=vtune, kvco=kvco, state=state, grid=grid, rail_draw=draw)


def rail_replay(draw):
    """The oscillators' start transient, as the held rail supplied it, fed to the rail from the bench.

    The preset leaves the oscillators drawing up to about 1.4 mA more than their running load, decaying over some
    30 ns. The regulator's loop would answer that with a sag of about 8 mV that lasts 200 ns, through which the
    VCO pushes C1 away from the lock voltage, so the bench supplies it as the held rail did."""
    values = " ".join(f"{time:.4e} {amps:.4e}" for time, amps in draw)
    return f"* oscillators' start transient from the held-rail run\nirailstart xtop.vdd18 0 pwl({values})"


def loop_deck(corner, codes, point, edges, stop, replay_rail=False):
    return "\n".join([supplies(), reference(edges, corner.vdd, stop), top(codes), KICKS, filter_preset(point.vtune),
                      pump_preset(point.vtune), running_preset(point.state),
                      *([rail_replay(point.rail_draw)] if replay_rail else [])])


def loop_run(corner, codes):
    """The whole transistor loop from preset codes and vctrl, with a reference phase step at the start."""
    point = lock_point(corner, codes, klu=True, first_hold=LOOP_FIRST_HOLD, replay_rail=True)
    edges = point.grid[:int(LOOP_STOP * FREF) + 2] + STEP_SIZE
    saved = ["v(ref)", "v(fb)", "v(xtop.vtune)", "v(xtop.vcp)", "v(xtop.xlpf.nz)", "v(xtop.vdd18)"]
    deck = loop_deck(corner, codes, point, edges, LOOP_STOP, replay_rail=True)
    waves, seconds = simulate(corner, "loop", deck, saved, LOOP_STOP,
                              VCO_STEP, klu=True)
    time = waves["time"]
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    vtune = np.interp(at, time, waves["v(xtop.vtune)"])
    rail = np.interp(at, time, waves["v(xtop.vdd18)"])
    print(f"phase error at the first edge {errors[0] * 1e12:.1f} ps, at the end {errors[-1] * 1e12:.1f} ps; "
          f"vdd18 from {rail[0]:.4f} to {rail[-1]:.4f} V", flush=True)
    print(f"lock_error_ps = {lock_error(ref, fb, last=50) * 1e12:.3f}")
    print(f"loop_cpu_s = {seconds:.0f}")
    print(f"loop_points = {len(time)}")

    # Start the model at the first reference edge on the grid, from the state there, with the VCO's offset
    regular = np.abs(np.diff(at) - PERIOD) < PERIOD / 4
    first = int(np.argmax(regular)) if not regular.all() else 0
    if not regular[first:].all():
        raise SimulationError("the paired reference cycles are not consecutive, so the model can't follow them")
    at, errors, vtune = at[first:], errors[first:], vtune[first:]
    up, down = pump_current(corner, codes.icp, point.vtune)
    parameters = LoopParameters(icp=(up + down) / 2, kvco=point.kvco, **corner_filter(corner))
    state = [float(np.interp(at[0], time, waves[name])) for name in ("v(xtop.xlpf.nz)", "v(xtop.vcp)", "v(xtop.vtune)")]
    applied = -errors[0]
    _, predicted, _ = phase_step_response(parameters, applied, len(errors), v0=state,
                                          df0_hz=point.kvco * (state[2] - point.vtune))
    table = corner.folder / "lock_cycles.csv"
    with open(table, "w") as handle:
        handle.write("time_s,phase_error_s,vtune_v,model_error_s\n")
        handle.writelines(f"{t:.6e},{e:.6e},{v:.6f},{m:.6e}\n" for t, e, v, m in zip(at, errors, vtune, predicted))
    print(f"model: Icp {parameters.icp * 1e6:.1f} uA, Kvco {parameters.kvco / 1e6:.0f} MHz/V, step applied "
          f"{applied * 1e12:.1f} ps at {at[0] * 1e9:.2f} ns from vctrl {state[2]:.4f} V; "
          f"{len(errors)} reference cycles written to {table.name}", flush=True)
    difference = trajectory_difference(at, errors, at, predicted, applied)
    print(f"model_error_pct = {difference:.2f}")


def corner_filter(corner):
    return filter_values(corner)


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
    """The regulator's cold start on transistors, then the logic's calibration and lock around the model.

    The logic runs on the ring and band tables in tb/tables, which come from a recorded signoff run, not from
    this one."""
    start = rail_start(corner)
    calibration = lock_time_us(corner.name)
    print(f"cold start {start * 1e6:.3f} us to pgood, then {calibration:.3f} us of calibration and lock in the logic",
          flush=True)
    print(f"lock_time_us = {start * 1e6 + calibration:.3f}")


def cycles_run(corner, codes):
    """Ten reference cycles in lock on transistors, after ten that let the operating point settle."""
    point = lock_point(corner, codes)
    total = SETTLING_CYCLES + CYCLES
    stop = point.grid[0] + (total + 1.5) * PERIOD
    edges = point.grid[:total + 3] - CYCLE_OFFSET
    # Pair the dividers' start-up edge without the offset, which could put its reference edge before the run starts
    edges[0] = point.grid[0]
    netlist = "\n".join([read_netlist(str(corner.netlist)), read_netlist(str(ROOT / "blocks/txclk.sp")), top(codes)])
    devices = [device for device in flatten(netlist, "xtop") if device[1].lower() in LV_DEVICES]
    nodes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
    saved = ["v(ref)", "v(fb)", "v(clk_p)", "v(clk_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.xlpf.nz)", "i(vvin)",
             "i(vvdd)", *(f"v({node})" for node in nodes)]
    waves, seconds = simulate(corner, "cycles", loop_deck(corner, codes, point, edges, stop), saved, stop, VCO_STEP)
    time = waves["time"]
    print(f"step_cost_ms = {seconds / len(time) * 1e3:.3f}")

    # Judge the last ten reference cycles
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    if len(ref) < total + 1:
        raise SimulationError(f"the run holds {len(ref)} reference edges, fewer than {total + 1}")
    judged = ref[SETTLING_CYCLES:total + 1]
    start, end = judged[0], judged[-1]

    # Count VCO cycles in each reference cycle by the VCO's phase advance. Edges counted in a fixed window
    # flip by one wherever a VCO edge crosses a reference edge while the loop takes out its starting offset.
    tank = crossings(time, differential(waves["v(xtop.tank_p)"], waves["v(xtop.tank_n)"]), 0.0, "rise")
    advance = cycle_advance(judged, tank)
    print(f"VCO cycles a reference cycle: {' '.join(f'{cycles:.3f}' for cycles in advance)}; VCO edges in each: "
          f"{' '.join(str(count) for count in cycle_counts(judged, tank))}", flush=True)
    print(f"count_error = {count_error(np.round(advance), N)}")

    # Judge the pump's correction by the charge on C1
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    inside = (at >= start) & (at < end)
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
            from benches.settle import settle_run
            settle_run(corner, codes)
            return
        (loop_run if sys.argv[1] == "loop" else cycles_run)(corner, codes)
    except (MeasureError, SimulationError, LogicError) as error:
        sys.exit(f"{sys.argv[1]} bench failed: {error}")


if __name__ == "__main__":
    main()
