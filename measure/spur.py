"""Ripple at the reference frequency and the spur it gives"""

import math

import numpy as np

from measure import MeasureError
from measure.checks import finite_number, waveform, window


def fundamental(t, v, start, period, cycles):
    """Peak amplitude (V) of the component at 1/period over whole cycles from start, drift removed.

    A straight-line drift is taken out first, with its slope from the means of the first and the last cycle,
    because a ramp over whole cycles leaks slope x period / pi into the fundamental. The Fourier sum
    integrates the linearly interpolated samples exactly."""
    time, values = waveform(t, v)
    start = finite_number(start, "start")
    period = finite_number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise MeasureError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    cycles = int(cycles)
    stop = start + cycles * period
    window(time, start, stop)

    # Cut the samples to the window, with its ends interpolated
    bounds = start + period * np.arange(cycles + 1)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    wave = np.interp(grid, time, values)
    grid, wave = _with_points(grid, wave, bounds[1:-1], time, values, period * 1e-9)

    # Take out the drift between the first and the last cycle
    first = _mean(grid, wave, bounds[0], bounds[1])
    last = _mean(grid, wave, bounds[-2], bounds[-1])
    slope = (last - first) / ((cycles - 1) * period)
    wave = wave - slope * (grid - start)

    # Integrate each linear segment against exp(-j w t) in closed form
    omega = 2 * math.pi / period
    coefficient = _segment_sum(grid - start, wave, omega) * 2 / (cycles * period)
    return float(abs(coefficient))


def narrowband_spur(kvco, amplitude, fref):
    """Sideband (dBc) of a VCO of gain kvco (Hz/V) whose control carries a sine of the given peak amplitude at fref.

    Narrowband FM: the peak deviation kvco x amplitude over fref is the modulation index, and each sideband is
    half of it."""
    gain = finite_number(kvco, "kvco")
    peak = finite_number(amplitude, "amplitude")
    frequency = finite_number(fref, "fref")
    if gain <= 0 or peak <= 0 or frequency <= 0:
        raise MeasureError(f"kvco ({gain}), amplitude ({peak}) and fref ({frequency}) must be positive")
    index = gain * peak / frequency
    if index > 0.5:
        raise MeasureError(f"modulation index {index:.3g} is too large for the narrowband approximation")
    return 20 * math.log10(index / 2)


def _with_points(grid, wave, points, time, values, closest):
    """Add interpolated samples at the given times, so that each cycle starts on a sample.

    Samples closer than closest to the one before are dropped, so that no segment has zero width."""
    merged = np.concatenate([grid, points])
    order = np.argsort(merged, kind="stable")
    merged = merged[order]
    merged_wave = np.concatenate([wave, np.interp(points, time, values)])[order]
    keep = np.concatenate([[True], np.diff(merged) > closest])
    return merged[keep], merged_wave[keep]


def _mean(grid, wave, low, high):
    inside = (grid >= low) & (grid <= high)
    return float(np.trapezoid(wave[inside], grid[inside]) / (high - low))


def _segment_sum(time, wave, omega):
    """Integral of the piecewise-linear wave times exp(-j omega t) over its span."""
    t0, t1 = time[:-1], time[1:]
    v0, v1 = wave[:-1], wave[1:]
    width = t1 - t0
    slope = (v1 - v0) / width
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)

    # Integrate by parts: v e^(-jwt)/(-jw) minus slope e^(-jwt)/(-jw)^2
    jw = -1j * omega
    return np.sum((v1 * e1 - v0 * e0) / jw - slope * (e1 - e0) / jw ** 2)
