"""Tests of the rail-current replay"""

import numpy as np
import pytest

from measure import MeasureError
from measure.rail import decay_time, replay, window_means

TAU = 30e-9


def decay(amps=-1e-3, tau=TAU, stop=26e-9, points=26001):
    time = np.linspace(0, stop, points)
    return time, amps * np.exp(-time / tau)


def test_window_means_of_a_ramp_sit_at_the_centres():
    print("a ramp's window means equal its value at each window's centre")
    time = np.linspace(0, 10e-9, 1001)
    centres, means = window_means(time, 2e5 * time, [0, 2e-9, 5e-9, 10e-9])
    assert np.allclose(centres, [1e-9, 3.5e-9, 7.5e-9])
    assert np.allclose(means, 2e5 * centres, rtol=1e-6)


def test_decay_time_of_an_exponential():
    print("a 30 ns decay, supplied (negative) and drawn (positive)")
    centres = np.array([16e-9, 20e-9, 24e-9])
    for amps in (-0.2e-3, 0.2e-3):
        assert decay_time(centres, amps * np.exp(-centres / TAU)) == pytest.approx(TAU, rel=1e-9)


def test_replay_follows_the_current_and_carries_the_tail_to_zero():
    print("window means, then the fitted tail past the run, ending at zero")
    time, current = decay()
    edges = np.linspace(0, 26e-9, 27)
    points, tau = replay(time, current, edges, tail_from=14e-9)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert points[0] == (0.0, 0.0) and points[-1][1] == 0.0
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for at, amps in points[1:-1]:
        assert amps == pytest.approx(-1e-3 * np.exp(-at / TAU), rel=2e-3)
    assert times[-1] == pytest.approx(26e-9 + 4.5 * TAU, rel=1e-3)


@pytest.mark.parametrize("values", [[-1e-4, 1e-4, -1e-4], [-1e-4, -2e-4, -4e-4], [1e-4, np.nan, 1e-4]])
def test_decay_time_refuses_what_is_no_decay(values):
    print("a sign change, a growing tail or a NaN")
    with pytest.raises(MeasureError):
        decay_time([1e-9, 2e-9, 3e-9], values)


def test_replay_refuses_windows_outside_the_run_and_too_short_a_tail():
    print("windows past the data, swapped edges, and a tail of two windows")
    time, current = decay()
    with pytest.raises(MeasureError):
        replay(time, current, np.linspace(0, 30e-9, 31), tail_from=14e-9)
    with pytest.raises(MeasureError):
        replay(time, current, [0, 10e-9, 5e-9, 20e-9], tail_from=1e-9)
    with pytest.raises(MeasureError):
        replay(time, current, np.linspace(0, 26e-9, 27), tail_from=24e-9)
