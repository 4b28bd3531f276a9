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
from measure.edges import differential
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

# No oscillator runs, so a 10 ns ceiling on the time step follows the ramps and the regulator's start. With 20 ns
# the vin-first run at ff_cold stopped on a time step too small in the ILFD as vdd rose.
STEP = 10e-9

# Oscillator nodes that must stay at rest. The ring and dividers have no enable, and only their balance holds them.
QUIET = (("tank", "xtop.tank_p", "xtop.tank_n"), ("ring", "xtop.xilfd.ring1_p", "xtop.xilfd.ring1_n"),
         ("divider", "xtop.div3_p", "xtop.div3_n"))
QUIET_LIMIT = 0.05


@dataclass
class Sequence:
    name: str
    vin_at: float
    vdd_at: float
    stop: float


SEQUENCES = (Sequence("vin_first", 0.0, LATE_VDD, LATE_VDD + VDD_RAMP + SETTLE),
             Sequence("vdd_first", LATE_VIN, 0.0, LATE_VIN + VIN_RAMP + RAIL_START))


def ramp(name, node, start, rise, level):
    """A supply held at OFF until start, then rising to its level in rise seconds."""
    if start > 0:
        points = f"0 {OFF:g} {start:.4e} {OFF:g} {start + rise:.4e} {level}"
    else:
        points = f"0 {OFF:g} {rise:.4e} {level}"
    return f"{name} {node} 0 pwl({points})"


def deck(sequence):
    clock_load = supplies().split("\n")[2:]
    return "\n".join([ramp("vvin", "vin", sequence.vin_at, VIN_RAMP, "{vin}"),
                      ramp("vvdd", "vdd", sequence.vdd_at, VDD_RAMP, "{vdd}"),
                      *clock_load, quiet_reference(), top(RESET_CODES, vco_en=0, preset=1)])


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


def quiet(waves, start):
    """Largest peak-to-peak of each oscillator's differential from start on, which must stay under QUIET_LIMIT."""
    time = increasing(waves.get("time", []), "time", 2)
    inside = time >= start
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two time points after {start * 1e6:.3f} us")
    swings = {}
    for name, positive, negative in QUIET:
        keys = (f"v({positive})", f"v({negative})")
        if any(key not in waves for key in keys):
            raise MeasureError(f"{name}: {' or '.join(keys)} is not among the waveforms")
        swing = differential(waves[keys[0]], waves[keys[1]])[inside]
        swings[name] = float(np.ptp(swing))
    return swings


def cold_start(corner, sequence, devices, nodes):
    saved = ["v(vin)", "v(vdd)", "v(xtop.vdd18)", "v(xtop.ib_vco)", "v(pgood)", "v(ready)",
             *(f"v({node})" for _, *pair in QUIET for node in pair), *(f"v({node})" for node in nodes)]
    saved = list(dict.fromkeys(saved))
    waves, seconds = simulate(corner, sequence.name, deck(sequence), saved, sequence.stop, STEP)
    time = waves["time"]
    rail = waves["v(xtop.vdd18)"]
    print(f"{sequence.name}: vin from {sequence.vin_at * 1e6:.1f} us, vdd from {sequence.vdd_at * 1e6:.1f} us; "
          f"vdd18 {rail[-1]:.3f} V and pgood {waves['v(pgood)'][-1]:.2f} V at {time[-1] * 1e6:.1f} us; "
          f"ib_vco up to {np.max(waves['v(xtop.ib_vco)']):.3f} V", flush=True)

    # Check that the run reached the settled start
    low = [flag for flag in ("pgood", "ready") if waves[f"v({flag})"][-1] < corner.vdd / 2]
    if low:
        raise SimulationError(f"{sequence.name}: {' and '.join(low)} not asserted {time[-1] * 1e6:.1f} us into the run")

    # Fail a run in which an oscillator started, since it no longer shows the start at rest
    swings = quiet(waves, 0.0)
    print(f"{sequence.name}: peak-to-peak {', '.join(f'{name} {volts * 1e3:.1f} mV' for name, volts in swings.items())}",
          flush=True)
    loud = [name for name, volts in swings.items() if volts > QUIET_LIMIT]
    if loud:
        raise SimulationError(f"{sequence.name}: the {' and '.join(loud)} started during the run")

    result = stress_peak(devices, waves)
    volts, path, pair, at = result
    print(f"{sequence.name}: largest lv stress {volts:.3f} V on {path} between {pair[0]} and {pair[1]} at "
          f"{at * 1e6:.3f} us", flush=True)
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
