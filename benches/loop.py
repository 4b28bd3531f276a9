# txclk loop and ten-cycle benches

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import band_code, band_edges, calibrate, filter_scale, pump_code, pump_current, trim_code
from benches.sim import FREF, KICKS, N, VCO_STEP, Corner, SimulationError, quiet_reference, reference, simulate, supplies, top
from measure import MeasureError
from measure.edges import crossings, differential, peak_to_peak
from measure.netlist import LV_DEVICES, flatten, lv_stress, read_netlist
from measure.phase import correction_sign, count_error, cycle_counts, lock_error, pair_edges, trajectory_difference
from model.loop import LoopParameters, closed_loop_bandwidth, phase_margin, phase_step_response
from measure.power import supply_power

PERIOD = 1 / FREF
STEP_SIZE = 200e-12
LOOP_STOP = 0.25e-6
CYCLES = 10

# The pump's matching loop and the dividers' coupling capacitors settle from the operating point over the first
# reference cycles, which would otherwise show as a correction that no phase error asked for
SETTLING_CYCLES = 10
CYCLE_OFFSET = 50e-12

# The divider chain's coupling capacitors settle over the first 40 ns after the ring starts
SETTLED = 50e-9

# Output range served by the bands
RANGE = (11.75e9, 12.25e9)

# Loop filter as drawn in blocks/lpf.sp, at the typical corner
FILTER = {"r1": 6.0e3, "c1": 200e-12, "c2": 2.0e-12, "r3": 2.0e3, "c3": 1.0e-12}


def filter_preset(volts):
    return f".ic v(xtop.vcp)={volts:.4f} v(xtop.vtune)={volts:.4f} v(xtop.xlpf.nz)={volts:.4f}"


def feedback_grid(corner, codes):
    """Reference-period grid on the feedback edges of a run with vctrl held at its final value and no reference."""
    body = "\n".join([supplies(), quiet_reference(), top(codes, vco_en=1, preset=1),
                      f"vforce xtop.vtune 0 {codes.vtune:.4f}", KICKS])
    waves, _ = simulate(corner, "feedback", body, ["v(fb)"], 12e-9, VCO_STEP)
    edges = crossings(waves["time"], waves["v(fb)"], corner.vdd / 2, "rise")
    if len(edges) < 4:
        raise SimulationError(f"the feedback divider gave {len(edges)} rising edges in 12 ns")

    # Anchor a 500 MHz grid on the last edge. The divider delay still drifts while its coupling capacitors
    # settle, so the edges themselves are not periodic yet and their spacing must not set the reference.
    grid = edges[-1] + PERIOD * np.arange(-len(edges) - 1, 400)

    # Start the reference after the first feedback edge, which the start-up of the ring and dividers places off
    # the grid, so that the phase detector pairs every later edge with its own
    grid = grid[grid > edges[0]]
    worst = max(abs(edge - grid[np.argmin(abs(grid - edge))]) for edge in edges[1:])
    print(f"feedback: first edge {edges[0] * 1e9:.3f} ns, mean period {np.mean(np.diff(edges[1:])) * 1e12:.2f} ps, "
          f"largest departure from the 500 MHz grid {worst * 1e12:.1f} ps", flush=True)
    return grid


def loop_run(corner, codes):
    """The whole transistor loop from preset codes and vctrl, with a reference phase step at the start."""
    grid = feedback_grid(corner, codes)
    edges = grid[:int(LOOP_STOP * FREF) + 2] + STEP_SIZE
    body = "\n".join([supplies(), reference(edges, corner.vdd, LOOP_STOP), top(codes), KICKS, filter_preset(codes.vtune)])
    saved = ["v(ref)", "v(fb)", "v(xtop.vtune)", "v(xtop.vcp)", "v(xtop.xlpf.nz)"]
    waves, seconds = simulate(corner, "loop", body, saved, LOOP_STOP, VCO_STEP)
    time = waves["time"]
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    vtune = np.interp(at, time, waves["v(xtop.vtune)"])
    table = corner.folder / "lock_cycles.csv"
    rows = [f"{t:.6e},{e:.6e},{v:.6f}" for t, e, v in zip(at, errors, vtune)]
    table.write_text("time_s,phase_error_s,vtune_v\n" + "\n".join(rows) + "\n")
    print(f"phase error at the start {errors[0] * 1e12:.1f} ps, at the end {errors[-1] * 1e12:.1f} ps; "
          f"{len(errors)} reference cycles written to {table.name}", flush=True)
    print(f"lock_error_ps = {lock_error(ref, fb, last=50) * 1e12:.3f}")
    print(f"loop_cpu_s = {seconds:.0f}")

    # Compare with the model from the state after the dividers' coupling has settled
    up, down = pump_current(corner, codes.icp, codes.vtune)
    parameters = LoopParameters(icp=(up + down) / 2, kvco=codes.kvco, **corner_filter(corner))
    first = int(np.searchsorted(at, SETTLED))
    state = [float(np.interp(at[first], time, waves[name])) for name in ("v(xtop.xlpf.nz)", "v(xtop.vcp)", "v(xtop.vtune)")]
    offset_hz = parameters.kvco * (state[2] - codes.vtune)
    _, predicted, _ = phase_step_response(parameters, 0.0, len(errors) - first, v0=state, offset0=errors[first],
                                          df0_hz=offset_hz)
    model_errors = np.full(len(errors), np.nan)
    model_errors[first:] = predicted
    with open(table, "w") as handle:
        handle.write("time_s,phase_error_s,vtune_v,model_error_s\n")
        handle.writelines(f"{t:.6e},{e:.6e},{v:.6f},{m:.6e}\n" for t, e, v, m in zip(at, errors, vtune, model_errors))
    print(f"model: Icp {parameters.icp * 1e6:.1f} uA, Kvco {parameters.kvco / 1e6:.0f} MHz/V, started at "
          f"{at[first] * 1e9:.1f} ns from {errors[first] * 1e12:.1f} ps and vctrl {state[2]:.4f} V", flush=True)
    difference = trajectory_difference(at[first:], errors[first:], at[first:], predicted, STEP_SIZE)
    print(f"model_error_pct = {difference:.2f}")


def corner_filter(corner):
    resistance, capacitance = filter_scale(corner)
    return {name: value * (resistance if name.startswith("r") else capacitance) for name, value in FILTER.items()}


def model_run(corner):
    """Loop bandwidth and phase margin in every band that serves the output range, from this corner's blocks."""
    trim = trim_code(corner)
    centre = band_code(corner, trim)
    values = corner_filter(corner)
    served = {}
    for direction in (-1, +1):
        band = centre if direction < 0 else centre + 1
        while 0 <= band <= 15:
            low, high = band_edges(corner, band, trim)
            if high < RANGE[0] or low > RANGE[1]:
                break
            served[band] = (low, high)
            band += direction
    if not served:
        raise SimulationError("no band reaches the output range inside the pump window")

    for band, (low, high) in sorted(served.items()):
        kvco = (high - low) / (0.85 - 0.30)
        icp = pump_code(kvco)
        up, down = pump_current(corner, icp, 0.575)
        parameters = LoopParameters(icp=(up + down) / 2, kvco=kvco, **values)
        print(f"band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, Kvco {kvco / 1e6:.0f} MHz/V, icp code {icp}, "
              f"Icp {parameters.icp * 1e6:.1f} uA", flush=True)
        print(f"loop_bw_mhz = {closed_loop_bandwidth(parameters) / 1e6:.3f}")
        print(f"phase_margin_deg = {phase_margin(parameters):.2f}")


def cycles_run(corner, codes):
    """Ten reference cycles in lock on transistors, after ten that let the operating point settle."""
    grid = feedback_grid(corner, codes)
    total = SETTLING_CYCLES + CYCLES
    stop = grid[0] + (total + 1.5) * PERIOD
    edges = grid[:total + 3] - CYCLE_OFFSET
    netlist = "\n".join([read_netlist(str(corner.netlist)), read_netlist(str(ROOT / "blocks/txclk.sp")), top(codes)])
    devices = [device for device in flatten(netlist, "xtop") if device[1].lower() in LV_DEVICES]
    nodes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
    body = "\n".join([supplies(), reference(edges, corner.vdd, stop), top(codes), KICKS, filter_preset(codes.vtune)])
    saved = ["v(ref)", "v(fb)", "v(clk_p)", "v(clk_n)", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.xlpf.nz)", "i(vvin)",
             "i(vvdd)", *(f"v({node})" for node in nodes)]
    waves, seconds = simulate(corner, "cycles", body, saved, stop, VCO_STEP)
    time = waves["time"]
    print(f"step_cost_ms = {seconds / len(time) * 1e3:.3f}")

    # Judge the last ten reference cycles
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    if len(ref) < total + 1:
        raise SimulationError(f"the run holds {len(ref)} reference edges, fewer than {total + 1}")
    judged = ref[SETTLING_CYCLES:total + 1]
    start, end = judged[0], judged[-1]

    # Count VCO cycles in each reference cycle
    tank = crossings(time, differential(waves["v(xtop.tank_p)"], waves["v(xtop.tank_n)"]), 0.0, "rise")
    counts = cycle_counts(judged, tank)
    print(f"VCO cycles a reference cycle: {' '.join(str(count) for count in counts)}", flush=True)
    print(f"count_error = {count_error(counts, N)}")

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
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "cycles", "model"):
        sys.exit("usage: loop.py loop|cycles|model")
    try:
        corner = Corner()
        print(f"{sys.argv[1]} bench at {corner.name}: vdd {corner.vdd} V, vin {corner.vin} V", flush=True)
        if sys.argv[1] == "model":
            model_run(corner)
            return
        codes = calibrate(corner)
        print(f"codes: band {codes.band}, trim {codes.trim}, icp {codes.icp}, vctrl {codes.vtune:.3f} V, "
              f"Kvco {codes.kvco / 1e6:.0f} MHz/V", flush=True)
        (loop_run if sys.argv[1] == "loop" else cycles_run)(corner, codes)
    except (MeasureError, SimulationError) as error:
        sys.exit(f"{sys.argv[1]} bench failed: {error}")


if __name__ == "__main__":
    main()
