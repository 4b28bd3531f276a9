"""Edge and clock measurement tests"""

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, differential, duty_cycle, frequency, peak_to_peak, periods

F_VCO = 12e9


def sine(frequency_hz, cycles=100, points_per_cycle=50.3, phase=0.7, offset=0.0):
    time = np.arange(0, cycles / frequency_hz, 1 / (frequency_hz * points_per_cycle))
    return time, offset + 0.4 * np.sin(2 * np.pi * frequency_hz * time + phase)


def clock(period, duty, cycles, edge=20e-12, step=1e-12, delay=50e-12):
    """Trapezoidal 0 to 1 V clock whose 0.5 V crossings are known exactly."""
    starts = delay + period * np.arange(cycles)
    stops = starts + duty * period
    knots = np.column_stack([starts - edge / 2, starts + edge / 2, stops - edge / 2, stops + edge / 2]).ravel()
    levels = np.tile([0.0, 1.0, 1.0, 0.0], cycles)
    time = np.arange(0, cycles * period + delay, step)
    return time, np.interp(time, knots, levels)


def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(time, volts, 0.6) == pytest.approx([1.5])
    assert crossings(time, volts, 0.6, "fall") == pytest.approx([2.4])
    assert crossings(time, volts, 0.6, "both") == pytest.approx([1.5, 2.4])


def test_sample_on_level_counts_once():
    time = np.arange(6.0)
    volts = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])
    assert crossings(time, volts, 0.5, "rise") == pytest.approx([1.0, 5.0])
    assert crossings(time, volts, 0.5, "fall") == pytest.approx([3.0])


def test_rise_and_fall_are_not_swapped():
    time, volts = clock(2e-9, 0.3, 3)
    assert crossings(time, volts, 0.5, "rise") == pytest.approx([50e-12, 2.05e-9, 4.05e-9], abs=1e-15)
    assert crossings(time, volts, 0.5, "fall") == pytest.approx([0.65e-9, 2.65e-9, 4.65e-9], abs=1e-15)


def test_sine_frequency():
    time, volts = sine(F_VCO)
    assert frequency(time, volts, 0.0) == pytest.approx(F_VCO, rel=1e-6)
    assert frequency(time, volts + 0.9, 0.9) == pytest.approx(F_VCO, rel=1e-6)


def test_sine_periods():
    time, volts = sine(F_VCO)
    result = periods(time, volts, 0.0)
    assert result.size == 99
    assert result == pytest.approx(np.full(99, 1 / F_VCO), rel=1e-5)


def test_frequency_in_window():
    slow_time, slow = sine(10e9, cycles=50, phase=0.0)
    fast_time, fast = sine(F_VCO, cycles=60, phase=0.0)
    time = np.concatenate([slow_time, slow_time[-1] + 1e-13 + fast_time])
    volts = np.concatenate([slow, fast])
    split = slow_time[-1]
    assert frequency(time, volts, 0.0, stop=split) == pytest.approx(10e9, rel=1e-5)
    assert frequency(time, volts, 0.0, start=split + 20e-12) == pytest.approx(F_VCO, rel=1e-5)


def test_duty_cycle():
    time, volts = clock(2e-9, 0.3, 10)
    assert duty_cycle(time, volts, 0.5) == pytest.approx(0.3, abs=1e-9)
    assert duty_cycle(time, 1 - volts, 0.5) == pytest.approx(0.7, abs=1e-9)
    assert duty_cycle(time, volts, 0.5, start=4e-9, stop=16.1e-9) == pytest.approx(0.3, abs=1e-9)


def test_differential():
    assert differential([1.0, 0.2], [0.4, 0.9]) == pytest.approx([0.6, -0.7])
    assert differential([0.4, 0.9], [1.0, 0.2]) == pytest.approx([-0.6, 0.7])


def test_peak_to_peak():
    time = np.arange(5) * 1e-12
    volts = np.array([0.0, 0.3, -0.2, 0.1, 0.5])
    assert peak_to_peak(time, volts) == pytest.approx(0.7)
    assert peak_to_peak(time, volts, stop=3e-12) == pytest.approx(0.5)
    assert peak_to_peak(time, volts[::-1]) == pytest.approx(0.7)
    assert peak_to_peak(time, volts[::-1], start=1e-12) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "call",
    [
        lambda t, v: crossings(t, v, 0.0, "up"),
        lambda t, v: crossings(t, v[:-1], 0.0),
        lambda t, v: crossings(t[::-1], v, 0.0),
        lambda t, v: crossings(t, np.where(t > 1e-10, np.nan, v), 0.0),
        lambda t, v: crossings(t, v, float("nan")),
        lambda t, v: frequency(t, v, 1.0),
        lambda t, v: frequency(t, v, 0.0, start=-1e-9),
        lambda t, v: frequency(t, v, 0.0, stop=1.0),
        lambda t, v: frequency(t, v, 0.0, start=2e-9, stop=1e-9),
        lambda t, v: frequency(t, v, 0.0, start=1e-9, stop=1.05e-9),
        lambda t, v: periods(t, v, 0.5),
        lambda t, v: duty_cycle(t, v, -0.5),
        lambda t, v: differential(v, v[:-1]),
        lambda t, v: differential(v, np.full(v.size, np.nan)),
        lambda t, v: frequency([], [], 0.0),
        lambda t, v: peak_to_peak(t, v, start=1e-9, stop=1.001e-9),
        lambda t, v: peak_to_peak(t, v, stop=5e-9),
    ],
)
def test_bad_input_raises(call):
    time, volts = sine(F_VCO, cycles=20)
    with pytest.raises(MeasureError):
        call(time, volts)
