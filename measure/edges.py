"""Threshold crossings and clock figures"""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, finite_number, waveform, window


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated between samples.

    A sample exactly at the level counts as above it, so rising and falling
    crossings always alternate.
    """
    time, values = waveform(t, v)
    level = finite_number(level, "level")

    above = values >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if direction == "rise":
        index = rising
    elif direction == "fall":
        index = falling
    elif direction == "both":
        index = np.sort(np.concatenate([rising, falling]))
    else:
        raise MeasureError(f"direction must be rise, fall or both, not {direction!r}")

    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def differential(vp, vn):
    positive = finite_array(vp, "vp")
    negative = finite_array(vn, "vn")
    if positive.size != negative.size:
        raise MeasureError(f"vp has {positive.size} samples and vn {negative.size}")
    return positive - negative


def rising_edges(t, v, level, start=None, stop=None, minimum=2):
    time, values = waveform(t, v)
    low, high = window(time, start, stop)
    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size < minimum:
        raise MeasureError(
            f"{edges.size} rising crossings of {level} in {low:.6g} to {high:.6g} s, at least {minimum} needed"
        )
    return edges


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency (Hz) over the whole cycles between the first and last rising crossings."""
    edges = rising_edges(t, v, level, start, stop)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def periods(t, v, level, start=None, stop=None):
    """Period (s) of every whole cycle between rising crossings in the window."""
    return np.diff(rising_edges(t, v, level, start, stop))


def duty_cycle(t, v, level, start=None, stop=None):
    """Share of time above level (0 to 1) over the whole cycles in the window."""
    rises = rising_edges(t, v, level, start, stop)
    falls = crossings(t, v, level, "fall")

    # Crossings alternate, so the first fall after each rise precedes the next rise
    first_fall = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return float(np.sum(first_fall - rises[:-1]) / (rises[-1] - rises[0]))


def peak_to_peak(t, v, start=None, stop=None):
    """Largest minus smallest sample (V) in the window."""
    time, values = waveform(t, v)
    low, high = window(time, start, stop)
    inside = values[(time >= low) & (time <= high)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} samples in {low:.6g} to {high:.6g} s, at least 2 needed")
    return float(np.max(inside) - np.min(inside))
