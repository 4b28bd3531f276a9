"""Shared input checks"""

import numpy as np

from measure import MeasureError


def finite_array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinite values")
    return array


def increasing(values, name, minimum=1):
    array = finite_array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not finite ({number})")
    return number


def waveform(t, v, name="v"):
    time = increasing(t, "time", 2)
    values = finite_array(v, name, 2)
    if values.size != time.size:
        raise MeasureError(f"{name}: {values.size} samples against {time.size} time points")
    return time, values


def window(time, start=None, stop=None):
    low = time[0] if start is None else finite_number(start, "start")
    high = time[-1] if stop is None else finite_number(stop, "stop")
    if low >= high:
        raise MeasureError(f"window start {low:.6g} s is not before its stop {high:.6g} s")
    if low < time[0] or high > time[-1]:
        raise MeasureError(
            f"window {low:.6g} to {high:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    return low, high


def nearest(sorted_values, targets):
    """Index of the entry of sorted_values nearest to each target."""
    if sorted_values.size == 1:
        return np.zeros(np.shape(targets), dtype=int)
    upper = np.clip(np.searchsorted(sorted_values, targets), 1, sorted_values.size - 1)
    lower = upper - 1
    closer_lower = np.abs(targets - sorted_values[lower]) <= np.abs(sorted_values[upper] - targets)
    return np.where(closer_lower, lower, upper)
