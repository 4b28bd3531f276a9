"""Rail current replayed as a piecewise-linear source"""

import numpy as np

from measure import MeasureError
from measure.checks import finite_number, increasing, waveform


def window_means(t, i, edges):
    """Mean of i over each window between consecutive edges, placed at the window's centre."""
    time, values = waveform(t, i, "current")
    bounds = increasing(edges, "window edges", 2)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError(f"windows {bounds[0]:.6g} to {bounds[-1]:.6g} s lie outside the data")
    means = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"window {low:.6g} to {high:.6g} s holds {np.count_nonzero(inside)} samples")
        means.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return (bounds[:-1] + bounds[1:]) / 2, np.array(means)


def decay_time(centres, means):
    """Time constant (s) of an exponential decay through the window means, all of one sign."""
    times = increasing(centres, "window centres", 3)
    values = np.asarray(means, dtype=float)
    if values.size != times.size or not np.all(np.isfinite(values)):
        raise MeasureError("window means must be finite, one for each centre")
    if not (np.all(values < 0) or np.all(values > 0)):
        raise MeasureError("the tail changes sign, so it is no decay")
    slope = np.polyfit(times, np.log(np.abs(values)), 1)[0]
    if not slope < 0:
        raise MeasureError(f"the tail grows ({slope:.4g} per second), so it is no decay")
    return float(-1 / slope)


def replay(t, i, edges, tail_from, tail_span=4):
    """PWL points (time, amps) of a current's window means, then its exponential tail to zero.

    The tail is fitted on the windows whose centres lie at or after tail_from and carried on for tail_span time
    constants past the last window, where the source ends at zero."""
    centres, means = window_means(t, i, edges)
    start = finite_number(tail_from, "tail_from")
    late = centres >= start
    if np.count_nonzero(late) < 3:
        raise MeasureError(f"{np.count_nonzero(late)} windows after {start:.6g} s, at least 3 needed for the tail")
    tau = decay_time(centres[late], means[late])
    end = float(edges[-1])
    level = means[-1] * np.exp(-(end - centres[-1]) / tau)
    steps = end + tau * np.arange(1, 2 * tail_span + 1) / 2
    points = [(0.0, 0.0), *zip(centres, means), (end, level), *zip(steps, level * np.exp(-(steps - end) / tau))]
    points.append((steps[-1] + tau / 2, 0.0))
    return [(float(time), float(amps)) for time, amps in points], tau
