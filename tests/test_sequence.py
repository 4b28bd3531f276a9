"""Sequence bench span tests"""

import numpy as np
import pytest

from benches.sequence import (BAND, BEFORE, HOLD, EDGES, RailNotBack, control_top, falls, flop, judge_span,
                              oscillator_settled, rail_back, rail_level, span_figures)
from benches.sim import PORTS, Codes
from measure import MeasureError

EDGE = 60e-9
STEP = 2e-12
TIME = np.arange(0.0, 200e-9 + STEP / 2, STEP)
LEVEL = 1.8


def rail(dip=0.1, recovery=10e-9, ripple=0.02, offset=0.0):
    """A rail at LEVEL with 12 GHz ripple that dips at the edge and recovers exponentially to LEVEL + offset."""
    after = TIME >= EDGE
    values = LEVEL + ripple * np.sin(2 * np.pi * 12e9 * TIME)
    values[after] -= (dip + offset) * np.exp(-(TIME[after] - EDGE) / recovery) - offset
    return values


def tank(rising, delay=3e-9):
    """A 12 GHz tank of 1 V swing that starts (rising) or stops (falling) delay after the edge."""
    on = TIME >= EDGE + delay if rising else TIME < EDGE + delay
    return np.where(on, 0.5, 0.0) * np.sin(2 * np.pi * 12e9 * TIME)


def test_level_ignores_ripple():
    print("a 1.8 V rail with 20 mV of 12 GHz ripple reads 1.8 V over the 50 ns before the edge")
    assert rail_level(TIME, rail(), EDGE) == pytest.approx(LEVEL, abs=1e-4)


def test_rail_back_after_a_known_recovery():
    print("a 100 mV dip recovering with 10 ns is within 5 mV from 10 ln(20) = 30.0 ns after the edge")
    back = rail_back(TIME, rail(), LEVEL, EDGE, EDGE)
    assert back - EDGE == pytest.approx(10e-9 * np.log(0.1 / BAND), abs=1.5e-9)


def test_rail_back_waits_for_the_oscillator():
    print("a rail that never moves is back once the oscillator has started, not before")
    flat = rail(dip=0.0)
    assert rail_back(TIME, flat, LEVEL, EDGE + 7e-9, EDGE) == pytest.approx(EDGE + 7e-9, abs=2 * STEP)


def test_rail_back_needs_the_whole_hold():
    print("a rail within the band for 15 ns, 20 mV out for 2 ns, then back for good: the 2 ns mean is back at 83.5 ns")
    values = rail(dip=0.0, ripple=0.0)
    values[(TIME > 80e-9) & (TIME < 82e-9)] -= 0.02
    back = rail_back(TIME, values, LEVEL, 65e-9, EDGE)
    assert back == pytest.approx(83.5e-9, abs=0.1e-9)
    assert back + HOLD <= TIME[-1]


def test_rail_still_sagging_is_not_back():
    print("a rail that sags by 0.02 mV/ns from the edge is 2.8 mV low at 200 ns but would leave 5 mV before 0.3 us")
    values = rail(dip=0.0) - np.where(TIME > EDGE, 0.02e6 * (TIME - EDGE), 0.0)
    with pytest.raises(RailNotBack, match=r"-2\.8 mV from its level of 1\.8000 V and moving by -0\.020 mV/ns"):
        rail_back(TIME, values, LEVEL, EDGE, EDGE)
    print("a sag of 0.05 mV/ns stopping at 3 mV at 120 ns is back once the trend over the hold flattens, shortly before")
    values = rail(dip=0.0, ripple=0.0) - np.clip(0.05e6 * (TIME - EDGE), 0.0, 3e-3)
    back = rail_back(TIME, values, LEVEL, EDGE, EDGE)
    assert EDGE + 50e-9 < back < EDGE + 60e-9
    print("a rail that sags 3 mV and turns back towards its level is back from the edge")
    values = rail(dip=0.003, recovery=40e-9)
    assert rail_back(TIME, values, LEVEL, EDGE, EDGE) == pytest.approx(EDGE, abs=0.1e-9)


def test_run_that_ends_early_fails():
    print("a 100 mV dip recovering with 100 ns is 24.7 mV low at 200 ns, so the run fails and says so")
    with pytest.raises(RailNotBack, match=r"vco_en rise: the run ends 200.0 ns in, with vdd18 -2[45]\.\d mV"):
        rail_back(TIME, rail(recovery=100e-9), LEVEL, EDGE, EDGE, name="vco_en rise")
    print("a rail that settles 10 mV high is never back")
    with pytest.raises(RailNotBack, match=r"\+10\.\d mV"):
        rail_back(TIME, rail(offset=0.01), LEVEL, EDGE, EDGE)
    print("back at 30 ns, but the hold would end after the run")
    with pytest.raises(RailNotBack):
        rail_back(TIME[TIME < EDGE + 45e-9], rail()[TIME < EDGE + 45e-9], LEVEL, EDGE, EDGE)


def test_span_reports_early_end_without_raising():
    print("a slow recovery gives a span to the run's end and a message naming the edge")
    span, message = judge_span(TIME, rail(recovery=100e-9), tank(True), EDGE, True, name="vco_en rise")
    assert span.back is None and span.stop == pytest.approx(TIME[-1])
    assert message.startswith("vco_en rise:")
    span, message = judge_span(TIME, rail(), tank(True), EDGE, True)
    assert message is None
    assert span.start == pytest.approx(EDGE - BEFORE)
    assert span.stop == pytest.approx(span.back + HOLD)


def test_oscillator_start_and_stop():
    print("a tank that starts 3 ns after the rising edge, and one that stops 5 ns after the falling edge")
    assert oscillator_settled(TIME, tank(True), EDGE, True) == pytest.approx(EDGE + 4e-9, abs=0.01e-9)
    assert oscillator_settled(TIME, tank(False, 5e-9), EDGE, False) == pytest.approx(EDGE + 6e-9, abs=0.01e-9)


def test_oscillator_that_never_starts_or_stops_fails():
    print("a tank that stays at rest after vco_en rises, and one that keeps running after it falls")
    with pytest.raises(MeasureError, match="did not start"):
        oscillator_settled(TIME, np.zeros(TIME.size), EDGE, True)
    with pytest.raises(MeasureError, match="did not stop"):
        oscillator_settled(TIME, tank(False, 500e-9), EDGE, False)
    with pytest.raises(MeasureError, match="not running"):
        oscillator_settled(TIME, np.zeros(TIME.size), EDGE, False)


def test_figures_take_extremes_inside_the_span_only():
    print("a 100 mV dip inside the span and a 300 mV spike after it")
    values = rail()
    values[TIME > 150e-9] += 0.3
    early = TIME <= 140e-9
    span, _ = judge_span(TIME[early], values[early], tank(True)[early], EDGE, True)
    low, high, mean_low, mean_high = span_figures(TIME, values, span)
    assert low == pytest.approx(LEVEL - 0.1 - 0.02, abs=2e-3)
    assert high == pytest.approx(LEVEL + 0.02, abs=1e-3)
    assert mean_low == pytest.approx(LEVEL - 0.1, abs=0.02)
    assert mean_high < LEVEL + 0.005


def test_pgood_falls_counted():
    print("pgood high, low twice inside the span and once after it")
    pgood = np.full(TIME.size, 1.2)
    for start in (70e-9, 90e-9, 170e-9):
        pgood[(TIME > start) & (TIME < start + 5e-9)] = 0.0
    assert falls(TIME, pgood, 10e-9, 120e-9, 0.6) == 2
    assert falls(TIME, pgood, 10e-9, 199e-9, 0.6) == 3
    assert falls(TIME, np.full(TIME.size, 1.2), 10e-9, 120e-9, 0.6) == 0


def test_pgood_low_or_garbled_fails():
    print("pgood already low at the span's start, a NaN, a span outside the run")
    with pytest.raises(MeasureError, match="low"):
        falls(TIME, np.zeros(TIME.size), 10e-9, 120e-9, 0.6)
    pgood = np.full(TIME.size, 1.2)
    pgood[100] = np.nan
    with pytest.raises(MeasureError):
        falls(TIME, pgood, 10e-9, 120e-9, 0.6)
    with pytest.raises(MeasureError):
        falls(TIME, np.full(TIME.size, 1.2), 10e-9, 300e-9, 0.6)


def test_garbled_rail_fails():
    print("a short rail, a NaN in the rail, and a run that starts after the span")
    with pytest.raises(MeasureError):
        rail_level(TIME, rail()[:-1], EDGE)
    values = rail()
    values[500] = np.nan
    with pytest.raises(MeasureError):
        rail_back(TIME, values, LEVEL, EDGE, EDGE)
    with pytest.raises(MeasureError, match="starts"):
        rail_level(TIME[TIME > 20e-9], rail()[TIME > 20e-9], EDGE)


def test_deck_drives_vco_en_from_the_flop():
    print("vco_en on its own net with preset high, and the flop's edge in both directions")
    words = control_top(Codes(band=8, trim=70)).split()
    assert words[1 + PORTS.index("vco_en")] == "vco_en"
    assert words[1 + PORTS.index("preset")] == "vdd"
    rise, fall = (flop(edge, 1.2).split("\n")[1] for edge in EDGES)
    assert rise.endswith(" 1.2)") and "pwl(0 0 " in rise
    assert fall.endswith(" 0)") and "pwl(0 1.2 " in fall
