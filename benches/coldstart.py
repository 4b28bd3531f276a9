# txclk cold start bench

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.sim import Codes, Corner, SimulationError, quiet_reference, simulate, supplies, top
from measure import MeasureError
from measure.checks import finite_array, increasing
from measure.edges import crossings, differential
from measure.netlist import LV_DEVICES, TERMINALS, flatten, lv_stress, read_netlist

# The logic's reset codes: trim 0, band 8, pump code 0, vctrl preset, VCO tail off
RESET_CODES = Codes(band=8, trim=0, icp=0)

# Both inputs rise from 1 mV, because at ff_cold the bias block's operating point at exactly 0 V does not converge.
# vin rises in 100 ns as in the locktime bench. vdd rises in 1 us, because with 100 ns the run at tt stopped on a
# time step too small at vtune as vdd passed 1.0 V.
OFF = 1e-3
VIN_RAMP = 100e-9
VDD_RAMP = 1e-6

# The second input comes once the first one's blocks have settled. The rail comes within 1% of its end value
# 16 us after vin at ss_hot, and each run must end with pgood and ready asserted.
LATE_VIN = 1.5e-6
LATE_VDD = 17e-6
RAIL_START = 18e-6
SETTLE = 2e-6

# A 10 ns ceiling on the time step follows the ramps and the regulator's start. With 20 ns the vin-first run at
# ff_cold stopped on a time step too small in the ILFD as vdd rose. With the VCO's tail steered and the regulator's
# start-up boost, the vin-first run at ff_cold stopped at 17.39 us on the varactors' gate-noise branch as vdd rose,
# and with 5 ns it completes at every corner, while the vdd-first run at tt stopped with 5 ns and completes with 10 ns.
STEP = 10e-9
VIN_FIRST_STEP = 5e-9

# The vdd-first run integrates with a damped trapezoidal rule (ngspice's xmu, 0.5 is undamped). Undamped, the
# idle tank flips sign from step to step at the 10 ns step, and the run stopped on a time step too small at the VCO
# varactors, at 1.83 us at tt as the preset lifted vtune and at 10.37 us at ss_hot. With 0.49 the run at tt stopped
# 0.14 ns after the ring's kick. The vin-first run stays undamped, because damped it crawled at ff_cold from
# 1.23 us in steps of about 50 fs. Damping lowers the peaks in the window by 13 to 25 mV, so the figure for the
# settled chain rests on the undamped vin-first window.
UNDAMPED = 0.5
DAMPED = 0.45

# The ILFD ring and the dividers have no enable, so they run in silicon once their rail and bias are up. Their
# balanced state is unstable, and a run that leaves it by numerical noise must then follow GHz cycles for
# microseconds. Hold each differential pair together by a conductance, which carries no current while the pair
# is balanced, and release them for the last WINDOW of each run, where the ring is kicked and the chain runs.
# The holds take over a microsecond after the late input's ramp. Held through the ramps, the vdd-first run at
# ff_cold stopped on a time step too small in the ILFD's stage 3 NPN as vin rose, and with 0.1 S it stopped at
# vtune at 15.2 us.
HELD = ("xtop.xilfd.ring1", "xtop.xilfd.ring2", "xtop.xilfd.ring3",
        "xtop.xdiv1.pre", "xtop.xdiv1.master", "xtop.div6",
        "xtop.xdiv2.pre", "xtop.xdiv2.master", "xtop.div12",
        "xtop.xdiv3.pre", "xtop.xdiv3.master", "xtop.div24")
HOLD_SIEMENS = 1.0
HOLD_DELAY = 1e-6
ENGAGE = 100e-9
RELEASE = 1e-9

# A hold carries only a pair's differential current, so it can't move the common mode. Its mean current in every
# microsecond must stay under HOLD_LIMIT to show that each pair rests balanced on its own. The mean lets through
# the picosecond pulse that the varactor model's step sends through the tank into the ring's load gates.
HOLD_LIMIT = 1e-6
HOLD_BIN = 1e-6

# The chain needs up to 7 ns to start from the kick, and fb then runs at an eighth of the ring's 2.2 to 2.8 GHz.
# A 12 ns window gave only three fb crossings at ss_hot.
WINDOW = 16e-9
FB_EDGES = 4
RUN_LIMIT = 0.2

# The tank must be at rest from a microsecond before the window to the end, because the logic holds the VCO's
# tail off. It is not judged earlier, because a step of the varactor model's gate noise branch can ring it down
# from some 35 mV (doc/notes/coldstart-running-chain.md), which a tank without its tail can't sustain.
QUIET = (("tank", "xtop.tank_p", "xtop.tank_n"),)
QUIET_LIMIT = 0.05
QUIET_SPAN = 1e-6

# pgood must stay low until the rail is up, that is until vdd18 is within the undervoltage tap's 0.975 of its final
# level and vin has reached its rated minimum of 2.375 V. The input at ss_hot sits at that minimum, so vin counts as
# up from 1 mV below it. pgood counts as high above half of vdd once vdd reaches LOGIC_FLOOR. Below that both
# devices of the pgood inverter are off and its output only follows vdd through their capacitance.
RAIL_UP = 0.975
VIN_RATED_MIN = 2.375 - 1e-3
LOGIC_FLOOR = 0.3


@dataclass
class Sequence:
    name: str
    vin_at: float
    vdd_at: float
    stop: float
    damping: float = UNDAMPED
    step: float = STEP

    @property
    def hold_at(self):
        return max(self.vin_at + VIN_RAMP, self.vdd_at + VDD_RAMP) + HOLD_DELAY

    @property
    def release(self):
        return self.stop - WINDOW


SEQUENCES = (Sequence("vin_first", 0.0, LATE_VDD, LATE_VDD + VDD_RAMP + SETTLE, step=VIN_FIRST_STEP),
             Sequence("vdd_first", LATE_VIN, 0.0, LATE_VIN + VIN_RAMP + RAIL_START, DAMPED))


def ramp(name, node, start, rise, level):
    """A supply held at OFF until start, then rising to its level in rise seconds."""
    if start > 0:
        points = f"0 {OFF:g} {start:.4e} {OFF:g} {start + rise:.4e} {level}"
    else:
        points = f"0 {OFF:g} {rise:.4e} {level}"
    return f"{name} {node} 0 pwl({points})"


def holds(sequence):
    """Conductances across the held pairs, on from hold_at, off in RELEASE before the window, and the ring's kick."""
    engage, release = sequence.hold_at, sequence.release
    lines = ["* hold the ring and dividers balanced until the window",
             f"vhold hold 0 pwl(0 0 {engage:.6e} 0 {engage + ENGAGE:.6e} 1 {release - RELEASE:.6e} 1 {release:.6e} 0)"]
    for index, pair in enumerate(HELD):
        lines.append(f"bhold{index} {pair}_p {pair}_n i=v({pair}_p,{pair}_n)*v(hold)*{HOLD_SIEMENS:g}")
    lines += ["* kick the ring as the window opens",
              f"ikickring xtop.xilfd.ring1_n xtop.xilfd.ring1_p pulse(0 200u {release + 20e-12:.6e} 20p 20p 100p 1)"]
    return "\n".join(lines)


def deck(sequence):
    clock_load = supplies().split("\n")[2:]
    damping = []
    if sequence.damping != UNDAMPED:
        damping = ["* damp the trapezoidal rule", f".option xmu={sequence.damping:g}"]
    return "\n".join([ramp("vvin", "vin", sequence.vin_at, VIN_RAMP, "{vin}"),
                      ramp("vvdd", "vdd", sequence.vdd_at, VDD_RAMP, "{vdd}"),
                      *clock_load, quiet_reference(), top(RESET_CODES, vco_en=0, preset=1), holds(sequence),
                      *damping])


def stress_peak(devices, waves):
    """Largest lv stress as (volts, device path, terminal pair, time of the peak)."""
    time = increasing(waves.get("time", []), "time", 2)
    volts, path, pair = lv_stress(devices, waves)
    nodes = next(nodes for device, _, nodes in devices if device == path)
    first, second = (nodes[TERMINALS.index(terminal)] for terminal in pair)

    def trace(node):
        if node == "0":
            return np.zeros(time.size)
        values = finite_array(waves.get(f"v({node})", waves.get(node)), node, 2)
        if values.size != time.size:
            raise MeasureError(f"{node}: {values.size} samples against {time.size} time points")
        return values

    at = float(time[np.argmax(np.abs(trace(first) - trace(second)))])
    return volts, path, pair, at


def worst(results):
    """The sequence with the largest stress, from a dict of sequence name to stress_peak results."""
    if not results:
        raise MeasureError("no cold start was judged")
    for name, result in results.items():
        if len(result) != 4 or not np.isfinite(result[0]) or result[0] < 0:
            raise MeasureError(f"{name}: not a stress result ({result!r})")
    name = max(results, key=lambda key: results[key][0])
    return name, results[name]


@dataclass
class PgoodStart:
    rise: float
    rail: float
    rail_share: float
    vin: float
    vdd: float
    judged: int
    early: tuple | None
    rises: int


def early_pgood(waves, vin_min=VIN_RATED_MIN, floor=LOGIC_FLOOR):
    """When pgood first counts as high and the rail then, and the span where it is high before the rail is up.

    judged counts the points at which vdd is at the floor or above while the rail is not up, and early is None or
    (first time, last time, highest pgood) of those points at which pgood counts as high. rises counts every rise.
    """
    time = increasing(waves.get("time", []), "time", 2)
    traces = []
    for node in ("vdd", "vin", "xtop.vdd18", "pgood"):
        values = finite_array(waves.get(f"v({node})"), node, 2)
        if values.size != time.size:
            raise MeasureError(f"{node}: {values.size} samples against {time.size} time points")
        traces.append(values)
    vdd, vin, rail, pgood = traces
    final = rail[-1]
    if final <= 0:
        raise MeasureError(f"vdd18 ends at {final:.3f} V")

    # Find where the logic can read pgood and where the rail is not up
    readable = vdd >= floor
    down = (rail < RAIL_UP * final) | (vin < vin_min)
    high = readable & (pgood > vdd / 2)
    if not high.any():
        raise MeasureError("pgood never rises above half of vdd")
    first = int(np.argmax(high))
    early = None
    if (high & down).any():
        points = np.flatnonzero(high & down)
        early = (float(time[points[0]]), float(time[points[-1]]), float(np.max(pgood[points])))
    rises = int(np.sum(high[1:] & ~high[:-1])) + int(high[0])
    return PgoodStart(float(time[first]), float(rail[first]), float(rail[first] / final), float(vin[first]),
                      float(vdd[first]), int(np.sum(readable & down)), early, rises)


def pair_trace(waves, pair):
    keys = (f"v({pair}_p)", f"v({pair}_n)")
    if any(key not in waves for key in keys):
        raise MeasureError(f"{pair}: {' or '.join(keys)} is not among the waveforms")
    return differential(waves[keys[0]], waves[keys[1]])


def span(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two time points from {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    return inside


def quiet(waves, start, stop=np.inf):
    """Peak-to-peak of the tank's differential from start to stop, which must stay under QUIET_LIMIT."""
    time = increasing(waves.get("time", []), "time", 2)
    inside = span(time, start, stop)
    return {name: float(np.ptp(differential(*(finite_array(waves.get(f"v({node})"), node, 2)
                                              for node in (positive, negative)))[inside]))
            for name, positive, negative in QUIET}


def resting(waves, release):
    """Peak-to-peak of every held pair's differential before the release."""
    time = increasing(waves.get("time", []), "time", 2)
    inside = span(time, 0.0, release - RELEASE)
    return {pair: float(np.ptp(pair_trace(waves, pair)[inside])) for pair in HELD}


def hold_current(waves, engage, release):
    """Largest mean current (A) of any hold over bins of about HOLD_BIN while it is on, its pair, and its peak."""
    time = increasing(waves.get("time", []), "time", 2)
    start, end = engage + ENGAGE, release - RELEASE
    inside = span(time, start, end)
    edges = np.linspace(start, end, max(1, round((end - start) / HOLD_BIN)) + 1)
    means, peaks = {}, {}
    for pair in HELD:
        current = HOLD_SIEMENS * np.abs(pair_trace(waves, pair))
        peaks[pair] = float(np.max(current[inside]))
        charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
        means[pair] = float(np.max(np.diff(np.interp(edges, time, charge)) / np.diff(edges)))
    pair = max(means, key=means.get)
    return means[pair], pair, max(peaks.values())


def running(waves, release, vdd):
    """Peak-to-peak of every held pair in the window and the count of fb crossings of vdd/2 there."""
    time = increasing(waves.get("time", []), "time", 2)
    inside = span(time, release, np.inf)
    swings = {pair: float(np.ptp(pair_trace(waves, pair)[inside])) for pair in HELD}
    fb = finite_array(waves.get("v(fb)"), "fb", 2)
    if fb.size != time.size:
        raise MeasureError(f"fb: {fb.size} samples against {time.size} time points")
    edges = crossings(time[inside], fb[inside], vdd / 2, "both").size
    return swings, edges


def cold_start(corner, sequence, devices, nodes):
    saved = ["v(vin)", "v(vdd)", "v(xtop.vdd18)", "v(xtop.ib_vco)", "v(pgood)", "v(ready)", "v(fb)",
             *(f"v({node})" for _, *pair in QUIET for node in pair),
             *(f"v({pair}_{side})" for pair in HELD for side in "pn"), *(f"v({node})" for node in nodes)]
    saved = list(dict.fromkeys(saved))
    waves, seconds = simulate(corner, sequence.name, deck(sequence), saved, sequence.stop, sequence.step)
    time = waves["time"]
    rail = waves["v(xtop.vdd18)"]
    print(f"{sequence.name}: vin from {sequence.vin_at * 1e6:.1f} us, vdd from {sequence.vdd_at * 1e6:.1f} us; "
          f"vdd18 {rail[-1]:.3f} V and pgood {waves['v(pgood)'][-1]:.2f} V at {time[-1] * 1e6:.1f} us; "
          f"ib_vco up to {np.max(waves['v(xtop.ib_vco)']):.3f} V", flush=True)

    # Check that the run reached the settled start
    low = [flag for flag in ("pgood", "ready") if waves[f"v({flag})"][-1] < corner.vdd / 2]
    if low:
        raise SimulationError(f"{sequence.name}: {' and '.join(low)} not asserted {time[-1] * 1e6:.1f} us into the run")

    # Check that pgood stayed low until the rail was up
    flag = early_pgood(waves)
    print(f"{sequence.name}: pgood first high at {flag.rise * 1e6:.3f} us, with vdd18 at {flag.rail:.3f} V "
          f"({flag.rail_share:.3f} of its final level), vin {flag.vin:.3f} V and vdd {flag.vdd:.3f} V; "
          f"{flag.rises} rises in all; {flag.judged} points judged with vdd above {LOGIC_FLOOR:g} V before the rail "
          f"was up", flush=True)
    if flag.early:
        first, last, highest = flag.early
        raise SimulationError(f"{sequence.name}: pgood high from {first * 1e6:.3f} to {last * 1e6:.3f} us "
                              f"(up to {highest:.3f} V) while the rail was not up")

    # Check that the VCO stayed off
    start = sequence.release - QUIET_SPAN
    swings = quiet(waves, start)
    whole = quiet(waves, 0.0)
    for name, volts in swings.items():
        print(f"{sequence.name}: {name} peak-to-peak {volts * 1e3:.1f} mV from {start * 1e6:.2f} us, "
              f"{whole[name] * 1e3:.1f} mV over the run", flush=True)
    loud = [name for name, volts in swings.items() if volts > QUIET_LIMIT]
    if loud:
        raise SimulationError(f"{sequence.name}: the {' and '.join(loud)} started during the run")

    # Check that the ring and dividers rested until the window
    swings = resting(waves, sequence.release)
    loudest = max(swings, key=swings.get)
    print(f"{sequence.name}: before the window, largest peak-to-peak {swings[loudest] * 1e3:.3f} mV on {loudest}",
          flush=True)
    if swings[loudest] > QUIET_LIMIT:
        raise SimulationError(f"{sequence.name}: {loudest} started before the window")

    # Check that every pair rested balanced without its hold
    amps, pair, peak = hold_current(waves, sequence.hold_at, sequence.release)
    print(f"{sequence.name}: largest mean hold current in a microsecond {amps * 1e9:.3f} nA, on {pair}; "
          f"largest peak {peak * 1e6:.3f} uA", flush=True)
    if amps > HOLD_LIMIT:
        raise SimulationError(f"{sequence.name}: the hold on {pair} carried {amps * 1e6:.2f} uA in a microsecond")

    # Check that the ring and dividers ran in the window
    swings, edges = running(waves, sequence.release, corner.vdd)
    print(f"{sequence.name}: in the window, fb crosses vdd/2 {edges} times; smallest peak-to-peak "
          f"{min(swings.values()) * 1e3:.0f} mV on {min(swings, key=swings.get)}", flush=True)
    still = [pair for pair, volts in swings.items() if volts < RUN_LIMIT]
    if still or edges < FB_EDGES:
        raise SimulationError(f"{sequence.name}: the chain did not run in the window "
                              f"({edges} fb crossings; at rest: {', '.join(still) or 'none'})")

    # Judge the start at rest and the running window together
    for label, start, stop in (("at rest", 0.0, sequence.release), ("in the window", sequence.release, np.inf)):
        part = span(time, start, stop)
        volts, path, pair, at = stress_peak(devices, {key: values[part] for key, values in waves.items()})
        print(f"{sequence.name}: {label}, largest lv stress {volts:.3f} V on {path} between {pair[0]} and {pair[1]} "
              f"at {at * 1e6:.4f} us", flush=True)
    result = stress_peak(devices, waves)
    return result, seconds


def main():
    try:
        corner = Corner()
        print(f"coldstart bench at {corner.name}: vdd {corner.vdd} V, vin {corner.vin} V", flush=True)
        netlist = "\n".join([read_netlist(str(corner.netlist)), read_netlist(str(ROOT / "blocks/txclk.sp")),
                             top(RESET_CODES, vco_en=0, preset=1)])
        devices = [device for device in flatten(netlist, "xtop") if device[1].lower() in LV_DEVICES]
        nodes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
        print(f"{len(devices)} sg13_lv devices on {len(nodes)} nodes", flush=True)

        results, total = {}, 0.0
        for sequence in SEQUENCES:
            results[sequence.name], seconds = cold_start(corner, sequence, devices, nodes)
            total += seconds
        name, (volts, path, pair, at) = worst(results)
        print(f"worst: {name}, {path} between {pair[0]} and {pair[1]} at {at * 1e6:.3f} us; "
              f"{total:.1f} s of simulator CPU", flush=True)
        print(f"lv_stress_v = {volts:.4f}")
    except (MeasureError, SimulationError) as error:
        sys.exit(f"coldstart bench failed: {error}")


if __name__ == "__main__":
    main()
