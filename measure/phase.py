"""Loop phase and cycle figures"""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number, increasing, nearest


def pair_edges(ref_edges, fb_edges):
    """Reference edge times and their feedback errors fb - ref (s), for the edges that pair."""
    ref = increasing(ref_edges, "ref_edges", 2)
    fb = increasing(fb_edges, "fb_edges", 1)
    period = np.median(np.diff(ref))

    # Pair with the nearest edge
    errors = fb[nearest(fb, ref)] - ref
    paired = np.abs(errors) < period / 2

    # Reject trains at another rate
    missing = np.count_nonzero(~paired)
    if missing > 0.1 * ref.size:
        raise MeasureError(f"{missing} of {ref.size} reference edges have no feedback edge within half a period")
    spanned = np.count_nonzero((fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2))
    if spanned > 1.1 * ref.size:
        raise MeasureError(f"{spanned} feedback edges against {ref.size} reference edges")
    return ref[paired], errors[paired]


def edge_errors(ref_edges, fb_edges):
    """fb - ref (s) for each reference edge with a feedback edge within half a period; positive means fb late."""
    return pair_edges(ref_edges, fb_edges)[1]


def lock_error(ref_edges, fb_edges, last=50):
    """Largest |fb - ref| (s) over the last `last` paired reference cycles."""
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise MeasureError(f"last must be a positive whole number, not {last!r}")
    errors = edge_errors(ref_edges, fb_edges)
    if errors.size < last:
        raise MeasureError(f"{errors.size} paired edges, {last} needed")
    return float(np.max(np.abs(errors[-last:])))


def cycle_counts(ref_edges, osc_edges):
    """Oscillator rising edges in each reference interval [ref_k, ref_k+1) that the oscillator edges span."""
    ref = increasing(ref_edges, "ref_edges", 2)
    osc = increasing(osc_edges, "osc_edges", 2)

    counts = np.searchsorted(osc, ref[1:]) - np.searchsorted(osc, ref[:-1])
    complete = (ref[:-1] >= osc[0]) & (ref[1:] <= osc[-1])
    if not np.any(complete):
        raise MeasureError("no reference interval lies inside the oscillator edges")
    return counts[complete]


def cycle_advance(edges, osc_edges):
    """Oscillator cycles elapsed over each interval between consecutive edges that the oscillator edges span.

    The edges can be the reference's or the divided clock's. The oscillator's phase at each edge is interpolated
    between its own edges, so an edge that crosses an oscillator edge while the loop moves its phase by a few
    picoseconds does not count as a whole cycle."""
    marks = increasing(edges, "edges", 2)
    osc = increasing(osc_edges, "osc_edges", 2)

    inside = (marks >= osc[0]) & (marks < osc[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two edges lie inside the oscillator edges")
    times = marks[inside]
    index = np.searchsorted(osc, times, side="right") - 1
    phase = index + (times - osc[index]) / (osc[index + 1] - osc[index])
    whole = np.diff(np.flatnonzero(inside)) == 1
    if not np.all(whole):
        raise MeasureError("the edges inside the oscillator edges are not consecutive")
    return np.diff(phase)


def count_error(cycles, n=24):
    """Whole cycles by which the count furthest from n departs from it.

    The cycles need not be whole. A departure of at most half a cycle counts as n, so it gives 0, and each further
    cycle adds one."""
    values = finite_array(cycles, "cycles")
    distance = float(np.max(np.abs(values - n)))
    return 0 if distance <= 0.5 else int(np.ceil(distance - 0.5))


def correction_sign(phase_offset, delta_vctrl, kvco_sign=+1):
    """1 if the control voltage moved so as to reduce the phase offset (fb - ref), else 0."""
    offset = finite_number(phase_offset, "phase_offset")
    change = finite_number(delta_vctrl, "delta_vctrl")
    if offset == 0 or change == 0:
        raise MeasureError(f"undecidable: phase offset {offset:.6g} s, vctrl change {change:.6g} V")
    if kvco_sign not in (1, -1):
        raise MeasureError(f"kvco_sign must be +1 or -1, not {kvco_sign!r}")

    # A late feedback edge means a slow VCO, which a rising frequency corrects
    return int(np.sign(offset) == np.sign(change * kvco_sign))


def trajectory_difference(t_a, e_a, t_b, e_b, step):
    """Largest |e_a - e_b| at instants common to both trajectories, in percent of step."""
    time_a, error_a = _trajectory(t_a, e_a, "a")
    time_b, error_b = _trajectory(t_b, e_b, "b")
    step = finite_number(step, "step")
    if step == 0:
        raise MeasureError("step must not be zero")

    # Match instants within a quarter cycle
    tolerance = min(np.median(np.diff(time_a)), np.median(np.diff(time_b))) / 4
    index = nearest(time_b, time_a)
    matched = np.abs(time_b[index] - time_a) < tolerance
    common = min(_inside(time_a, time_b, tolerance), _inside(time_b, time_a, tolerance))
    if np.count_nonzero(matched) < max(2, 0.9 * common):
        raise MeasureError(f"only {np.count_nonzero(matched)} of {common} overlapping instants are common")

    difference = np.abs(error_a[matched] - error_b[index[matched]])
    return float(100 * np.max(difference) / abs(step))


def _inside(times, other, tolerance):
    return np.count_nonzero((times > other[0] - tolerance) & (times < other[-1] + tolerance))


def _trajectory(t, e, label):
    time = increasing(t, f"t_{label}", 2)
    error = finite_array(e, f"e_{label}", 2)
    if error.size != time.size:
        raise MeasureError(f"e_{label} has {error.size} values against {time.size} instants")
    return time, error
