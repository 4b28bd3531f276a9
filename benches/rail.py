# vdd18 across the cold start and the vco_en edges

import json
import re
import resource

import numpy as np

from benches.calibrate import RUNNING_RAIL_LOAD, rail_start
from benches.regulator import STEP_BAND, dc_runs, load_currents, load_curves, rail_at, rail_load, step_response
from benches.sim import SimulationError
from measure import MeasureError
from measure.checks import finite_number, waveform

# The cold start runs into the oscillators' load with vco_en low, which rises at 24 us and falls 15 us later. Before
# the regulator's start-up boost the rail approached its end value into this load with a time constant near 2.5 us
# at ss_hot, pgood came at 15 to 16 us and the rail still moved by 10 mV in the microsecond before 16 us; with the
# boost pgood comes at 9 us there, and the edges keep their times. Each edge is judged until the next one or
# the end of the run, longer than the slowest recovery of the rail-set load in the regulator bench (12.5 us, ss_hot).
RISE_AT = 24e-6
EDGE_WINDOW = 15e-6
FALL_AT = RISE_AT + EDGE_WINDOW
STOP = FALL_AT + EDGE_WINDOW

# The rail must stay within the regulator bench's settling band for this long before vco_en rises
SETTLED_BEFORE = 1e-6

SCHEDULE = "pgood_response.json"


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def low_intervals(time, flag, level, edge, end):
    """Intervals in which flag lies below level between edge and end, in seconds after edge.

    The flag must be high at the edge and again at the end, so that its state after the edge is known."""
    time, flag = waveform(time, flag, "pgood")
    level = finite_number(level, "level")
    edge = finite_number(edge, "edge")
    end = finite_number(end, "end")
    if not time[0] <= edge < end <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window from {edge * 1e6:.3f} to {end * 1e6:.3f} us does not fit the run")
    first, last = np.interp([edge, end], time, flag)
    if first < level:
        raise MeasureError(f"pgood is already low at the edge at {edge * 1e6:.3f} us")
    if last < level:
        raise MeasureError(f"pgood is still low {(end - edge) * 1e6:.3f} us after the edge at {edge * 1e6:.3f} us, "
                           f"at the end of its window")

    # Cut the window out with its end points interpolated
    inside = (time > edge) & (time < end)
    span = np.concatenate([[edge], time[inside], [end]])
    values = np.concatenate([[first], flag[inside], [last]])
    above = values >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if falls.size != rises.size or np.any(rises < falls):
        raise MeasureError("pgood's falls and rises do not pair up")

    def crossing(index):
        share = (level - values[index]) / (values[index + 1] - values[index])
        return float(span[index] + share * (span[index + 1] - span[index]) - edge)

    return [[crossing(fall), crossing(rise)] for fall, rise in zip(falls, rises)]


def pgood_schedule(time, flag, level, rise_at, fall_at, stop):
    """pgood's low intervals after the rise of vco_en, judged until its fall, and after the fall, until stop."""
    return {"rise": low_intervals(time, flag, level, rise_at, fall_at),
            "fall": low_intervals(time, flag, level, fall_at, stop)}


def settled_rail(time, rail, before, span, band=STEP_BAND):
    """Fail unless the rail stays within band of its value at `before` for span before it."""
    time, rail = waveform(time, rail, "vdd18")
    window = (time >= before - span) & (time <= before)
    if window.sum() < 3:
        raise MeasureError(f"too few points in the {span * 1e6:.1f} us before {before * 1e6:.1f} us")
    value = float(np.interp(before, time, rail))
    moved = float(np.max(np.abs(rail[window] - value)))
    if moved > band:
        raise MeasureError(f"vdd18 moves by {moved * 1e3:.1f} mV in the {span * 1e6:.1f} us before vco_en rises at "
                           f"{before * 1e6:.1f} us, so the cold start has not settled")
    return value


def describe(intervals):
    if not intervals:
        return "pgood stays high"
    return "pgood FALLS: low " + ", ".join(f"from {start * 1e6:.3f} to {stop * 1e6:.3f} us"
                                           for start, stop in intervals) + " after the edge"


def rail_response(corner):
    """Time to pgood from a cold start into the oscillators' vco_en-low load, and pgood's schedule after each
    vco_en edge, written beside the run. Every load comes from this bench's own runs at the corner."""
    begin = children_cpu()

    # Rail at which the oscillators' load is measured, as the regulator bench holds it
    _, vout, load, _ = dc_runs(corner)
    rail = rail_at(load, vout, RUNNING_RAIL_LOAD, "load current")
    off, on, rise = load_currents(corner, rail)
    curves = load_curves(corner, rail)
    measured = children_cpu() - begin
    print(f"load runs: vdd18 held at {rail:.4f} V, {off * 1e3:.3f} mA with vco_en low, {on * 1e3:.3f} mA running, "
          f"step in {rise * 1e9:.2f} ns; {measured:.1f} s of CPU", flush=True)

    # Cold start into the vco_en-low load, then the step up and back in the tail's first-rise time
    switch = f"pwl(0 0 {RISE_AT:.4e} 0 {RISE_AT + rise:.4e} 1 {FALL_AT:.4e} 1 {FALL_AT + rise:.4e} 0)"
    behaviour = rail_load(curves, {"off": off, "on": on}, rail)
    if len(re.findall(r"\bvout\b", behaviour)) != 3:
        raise SimulationError("the rail-set load no longer names its rail vout in three places")
    lines = ["* oscillators' load, set by the rail and switched by vco_en", f"vswitch switch 0 {switch}",
             re.sub(r"\bvout\b", "vdd18", behaviour)]
    start, waves = rail_start(corner, lines, STOP, RISE_AT)
    print(f"cold start and vco_en edges: {children_cpu() - begin - measured:.1f} s of CPU", flush=True)

    # Judge each edge
    time, vdd18 = waves["time"], waves["v(vdd18)"]
    flag = np.minimum(waves["v(pgood)"], waves["v(ready)"])
    before = settled_rail(time, vdd18, RISE_AT, SETTLED_BEFORE)
    schedule = pgood_schedule(time, flag, corner.vdd / 2, RISE_AT, FALL_AT, STOP)
    for name, at, until in (("rise", RISE_AT, FALL_AT), ("fall", FALL_AT, STOP)):
        _, departure, end, settle = step_response(time, vdd18, at, until)
        print(f"vco_en {name}: vdd18 {departure * 1e3:+.1f} mV at most, {end:.4f} V within {STEP_BAND * 1e3:.0f} mV "
              f"after {settle * 1e6:.2f} us; {describe(schedule[name])}", flush=True)
    print(f"vdd18 {before:.4f} V before vco_en rises; the added runs took {children_cpu() - begin:.1f} s of CPU",
          flush=True)

    path = corner.folder / SCHEDULE
    path.write_text(json.dumps(schedule, indent=1) + "\n")
    return start, path
