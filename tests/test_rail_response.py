"""pgood schedule of the locktime bench"""

import json

import numpy as np
import pytest

from benches.rail import describe, low_intervals, pgood_schedule, settled_rail
from measure import MeasureError

VDD = 1.2
LEVEL = VDD / 2
RISE_AT = 16e-6
FALL_AT = 31e-6
STOP = 46e-6
TIME = np.linspace(0.0, STOP, 9201)


def flag(*lows, edge=10e-9):
    """pgood high from 10 us, low over each (start, stop) given in seconds, with 10 ns edges on the 5 ns grid."""
    values = np.where(TIME >= 10e-6, VDD, 0.0)
    for start, stop in lows:
        ramp_down = np.clip((TIME - start) / edge, 0.0, 1.0)
        ramp_up = np.clip((TIME - stop) / edge, 0.0, 1.0)
        values = np.minimum(values, VDD * (1 - ramp_down + ramp_up))
    return values


def test_a_flag_that_stays_high_gives_empty_lists():
    print("pgood high through both edges: no interval after either")
    schedule = pgood_schedule(TIME, flag(), LEVEL, RISE_AT, FALL_AT, STOP)
    assert schedule == {"rise": [], "fall": []}
    assert json.loads(json.dumps(schedule)) == schedule
    assert describe(schedule["rise"]) == "pgood stays high"


def test_one_fall_after_the_rise_is_timed_from_the_edge():
    print("pgood low from 0.95 to 7.3 us after the rise, read at mid-swing")
    schedule = pgood_schedule(TIME, flag((RISE_AT + 0.95e-6, RISE_AT + 7.3e-6)), LEVEL, RISE_AT, FALL_AT, STOP)
    (start, stop), = schedule["rise"]
    assert start == pytest.approx(0.955e-6, abs=1e-11)
    assert stop == pytest.approx(7.305e-6, abs=1e-11)
    assert schedule["fall"] == []
    assert "FALLS" in describe(schedule["rise"])


def test_falls_after_both_edges_stay_with_their_own_edge():
    print("two falls after the rise and one after the fall, each timed from its own edge")
    lows = [(RISE_AT + 1e-6, RISE_AT + 2e-6), (RISE_AT + 3e-6, RISE_AT + 4e-6), (FALL_AT + 0.5e-6, FALL_AT + 6e-6)]
    schedule = pgood_schedule(TIME, flag(*lows), LEVEL, RISE_AT, FALL_AT, STOP)
    assert np.allclose(schedule["rise"], [[1.005e-6, 2.005e-6], [3.005e-6, 4.005e-6]], rtol=0, atol=1e-11)
    assert np.allclose(schedule["fall"], [[0.505e-6, 6.005e-6]], rtol=0, atol=1e-11)


def test_a_fall_that_outlasts_the_run_fails():
    print("pgood still low at the end of the fall's window")
    with pytest.raises(MeasureError, match="still low"):
        pgood_schedule(TIME, flag((FALL_AT + 1e-6, STOP + 1e-6)), LEVEL, RISE_AT, FALL_AT, STOP)


def test_a_fall_that_outlasts_the_rise_window_fails():
    print("pgood still low when vco_en falls, so the rise's response is not known")
    with pytest.raises(MeasureError, match="still low"):
        pgood_schedule(TIME, flag((RISE_AT + 1e-6, FALL_AT + 1e-6)), LEVEL, RISE_AT, FALL_AT, STOP)


def test_a_flag_low_at_the_edge_fails():
    print("pgood not yet high when vco_en rises")
    late = np.where(TIME >= 20e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="already low"):
        low_intervals(TIME, late, LEVEL, RISE_AT, FALL_AT)


@pytest.mark.parametrize("edge, end", [(-1e-6, FALL_AT), (RISE_AT, STOP + 1e-6), (FALL_AT, RISE_AT)])
def test_a_window_outside_the_run_fails(edge, end):
    print(f"window {edge} to {end} s")
    with pytest.raises(MeasureError):
        low_intervals(TIME, flag(), LEVEL, edge, end)


def test_a_garbled_flag_fails():
    print("a flag with a missing sample")
    values = flag()
    values[5000] = np.nan
    with pytest.raises(MeasureError):
        low_intervals(TIME, values, LEVEL, RISE_AT, FALL_AT)


def test_the_rail_must_have_settled_before_the_rise():
    print("a rail still 5 mV off 0.5 us before the rise fails, a quiet one passes")
    quiet = np.full(TIME.size, 1.8)
    assert settled_rail(TIME, quiet, RISE_AT, 1e-6) == pytest.approx(1.8)
    moving = quiet - 5e-3 * np.exp(-(TIME - RISE_AT + 0.5e-6) / 0.2e-6).clip(max=1.0)
    with pytest.raises(MeasureError, match="not settled"):
        settled_rail(TIME, moving, RISE_AT, 1e-6)
