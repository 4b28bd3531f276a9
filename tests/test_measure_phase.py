"""Loop phase and cycle measurement tests"""

import numpy as np
import pytest

from measure import MeasureError
from measure.phase import (
    correction_sign,
    count_error,
    cycle_advance,
    cycle_counts,
    edge_errors,
    lock_error,
    pair_edges,
    trajectory_difference,
)

T_REF = 2e-9
T_VCO = T_REF / 24
REF = 1e-9 + T_REF * np.arange(100)


def test_known_lag():
    assert edge_errors(REF, REF + 37e-12) == pytest.approx(np.full(100, 37e-12), abs=1e-18)


def test_swapped_trains_flip_the_sign():
    assert edge_errors(REF + 37e-12, REF) == pytest.approx(np.full(100, -37e-12), abs=1e-18)


def test_unpaired_edges_are_skipped():
    fb = np.delete(REF + 37e-12, [0, 50])
    times, errors = pair_edges(REF, fb)
    assert errors.size == 98
    assert times[0] == REF[1]
    assert 50 * T_REF + 1e-9 not in times


def test_nearest_edge_within_half_period():
    fb = REF - 0.45 * T_REF
    assert edge_errors(REF, fb) == pytest.approx(np.full(100, -0.45 * T_REF))
    fb = REF + 0.55 * T_REF
    assert edge_errors(REF, fb) == pytest.approx(np.full(99, -0.45 * T_REF))


@pytest.mark.parametrize(
    "fb",
    [
        np.delete(REF, np.arange(0, 100, 8)),
        REF[::2],
        np.sort(np.concatenate([REF, REF + T_REF / 2])),
        np.array([]),
    ],
)
def test_trains_that_do_not_pair(fb):
    with pytest.raises(MeasureError):
        edge_errors(REF, fb)


def settling_errors():
    errors = 200e-12 * np.exp(-np.arange(100) / 8.0)
    errors[::2] *= -1
    return errors


def test_lock_error_largest_first_in_window():
    errors = settling_errors()
    errors[50] = -20e-12
    assert lock_error(REF, REF + errors) == pytest.approx(20e-12, abs=1e-18)


def test_lock_error_largest_last_in_window():
    errors = settling_errors()
    errors[99] = 15e-12
    assert lock_error(REF, REF + errors) == pytest.approx(15e-12, abs=1e-18)


def test_lock_error_ignores_cycles_before_window():
    errors = np.full(100, 3e-12)
    errors[49] = 90e-12
    assert lock_error(REF, REF + errors) == pytest.approx(3e-12, abs=1e-18)
    assert lock_error(REF, REF + errors, last=51) == pytest.approx(90e-12, abs=1e-18)


@pytest.mark.parametrize("last", [101, 0, 2.5, "50"])
def test_lock_error_needs_enough_cycles(last):
    with pytest.raises(MeasureError):
        lock_error(REF, REF + 5e-12, last=last)


def oscillator(period, start=0.0, stop=REF[-1] + T_REF, offset=0.3e-12):
    return np.arange(start + offset, stop, period)


def test_cycle_counts_in_lock():
    counts = cycle_counts(REF, oscillator(T_VCO))
    assert counts.size == 99
    assert np.all(counts == 24)


def test_cycle_counts_slow_and_fast():
    assert np.all(cycle_counts(REF, oscillator(T_REF / 23)) == 23)
    assert np.all(cycle_counts(REF, oscillator(T_REF / 25)) == 25)


def test_cycle_counts_skip_partial_intervals():
    counts = cycle_counts(REF, oscillator(T_VCO, start=REF[3] + 0.1e-9, stop=REF[10] + 0.1e-9))
    assert counts.tolist() == [24] * 6


def test_cycle_counts_extra_edge():
    osc = np.sort(np.append(oscillator(T_VCO), REF[5] + 0.5 * T_VCO + 1e-13))
    counts = cycle_counts(REF, osc)
    assert counts[5] == 25
    assert count_error(counts) == 1


@pytest.mark.parametrize("osc", [oscillator(T_VCO, start=REF[50] + 0.1e-9, stop=REF[51]), np.array([1e-9])])
def test_cycle_counts_without_a_whole_interval(osc):
    with pytest.raises(MeasureError):
        cycle_counts(REF, osc)


@pytest.mark.parametrize(
    "counts, expected",
    [([24, 24, 26, 23], 2), ([21, 24, 25], 3), ([24, 25, 27], 3), ([24] * 10, 0), ([12] * 3, 12)],
)
def test_count_error(counts, expected):
    assert count_error(counts) == expected


def test_count_error_other_ratio():
    assert count_error([12, 12, 13], n=12) == 1


@pytest.mark.parametrize(
    "cycles, expected",
    [([24.013, 24.010, 24.022], 0), ([24.5, 23.5], 0), ([24.51], 1), ([23.04] * 3, 1), ([25.6, 24.0], 2)],
)
def test_count_error_of_unrounded_cycles(cycles, expected):
    print(f"{cycles} VCO cycles a feedback cycle")
    assert count_error(cycles) == expected


@pytest.mark.parametrize("counts", [[], [24, float("nan")]])
def test_count_error_bad_counts(counts):
    with pytest.raises(MeasureError):
        count_error(counts)


@pytest.mark.parametrize(
    "offset, change, kvco_sign, expected",
    [
        (40e-12, 2e-3, 1, 1),
        (40e-12, -2e-3, 1, 0),
        (-40e-12, -2e-3, 1, 1),
        (-40e-12, 2e-3, 1, 0),
        (40e-12, 2e-3, -1, 0),
        (40e-12, -2e-3, -1, 1),
    ],
)
def test_correction_sign(offset, change, kvco_sign, expected):
    assert correction_sign(offset, change, kvco_sign) == expected


@pytest.mark.parametrize(
    "offset, change, kvco_sign",
    [(0.0, 1e-3, 1), (40e-12, 0.0, 1), (40e-12, 1e-3, 2), (float("nan"), 1e-3, 1), (40e-12, None, 1)],
)
def test_correction_sign_undecidable(offset, change, kvco_sign):
    with pytest.raises(MeasureError):
        correction_sign(offset, change, kvco_sign)


STEP = 200e-12
INSTANTS = T_REF * np.arange(40)
RESPONSE = STEP * np.exp(-np.arange(40) / 6.0)


def test_trajectory_difference_first_and_last():
    model = RESPONSE.copy()
    model[0] += 10e-12
    model[39] -= 15e-12
    assert trajectory_difference(INSTANTS, RESPONSE, INSTANTS, model, STEP) == pytest.approx(7.5)
    assert trajectory_difference(INSTANTS, model, INSTANTS, RESPONSE, STEP) == pytest.approx(7.5)
    assert trajectory_difference(INSTANTS, model, INSTANTS, RESPONSE, -STEP) == pytest.approx(7.5)

    model[39] += 5e-12
    assert trajectory_difference(INSTANTS, RESPONSE, INSTANTS, model, STEP) == pytest.approx(5.0)


def test_trajectory_difference_on_shifted_and_shorter_samples():
    model = RESPONSE * 1.1
    shifted = INSTANTS[5:30] + 3e-12
    result = trajectory_difference(INSTANTS, RESPONSE, shifted, model[5:30], STEP)
    assert result == pytest.approx(100 * 0.1 * RESPONSE[5] / STEP)


def test_trajectory_difference_on_every_other_cycle():
    model = RESPONSE * 1.1
    expected = 100 * 0.1 * RESPONSE[1] / STEP
    assert trajectory_difference(INSTANTS, RESPONSE, INSTANTS[1::2], model[1::2], STEP) == pytest.approx(expected)
    assert trajectory_difference(INSTANTS[1::2], model[1::2], INSTANTS, RESPONSE, STEP) == pytest.approx(expected)


@pytest.mark.parametrize(
    "t_b, e_b, step",
    [
        (INSTANTS + T_REF / 2, RESPONSE, STEP),
        (INSTANTS[::2] + T_REF / 2, RESPONSE[::2], STEP),
        (INSTANTS, RESPONSE[:-1], STEP),
        (INSTANTS, RESPONSE, 0.0),
        (INSTANTS[:1], RESPONSE[:1], STEP),
        (INSTANTS, np.where(INSTANTS > 1e-8, np.nan, RESPONSE), STEP),
    ],
)
def test_trajectory_difference_bad_input(t_b, e_b, step):
    with pytest.raises(MeasureError):
        trajectory_difference(INSTANTS, RESPONSE, t_b, e_b, step)


def test_cycle_advance_in_lock_and_off_ratio():
    print("24, 23 and 25 oscillator cycles a reference cycle")
    assert cycle_advance(REF, oscillator(T_VCO)) == pytest.approx(np.full(99, 24.0), abs=1e-9)
    assert cycle_advance(REF, oscillator(T_REF / 23)) == pytest.approx(np.full(99, 23.0), abs=1e-9)
    assert cycle_advance(REF, oscillator(T_REF / 25)) == pytest.approx(np.full(99, 25.0), abs=1e-9)


def test_cycle_advance_follows_a_slow_phase_slide():
    print("the oscillator gains 4 ps a reference cycle while an edge crosses a reference edge")
    slide = 4e-12
    period = T_VCO * (1 - slide / T_REF)
    osc = np.arange(REF[0] - 10e-12, REF[-1] + T_REF, period)
    counts = cycle_counts(REF, osc)
    assert count_error(counts) == 1
    advance = cycle_advance(REF, osc)
    assert advance == pytest.approx(np.full(99, 24 * T_VCO / period), rel=1e-9)
    assert count_error(np.round(advance)) == 0


def test_cycle_advance_sees_a_slipped_cycle():
    print("one reference interval with a whole extra cycle")
    offset = 0.3e-12
    osc = np.concatenate([np.arange(offset, REF[40], T_VCO), np.arange(REF[40] + offset, REF[41], T_REF / 25),
                          np.arange(REF[41] + offset, REF[-1] + T_REF, T_VCO)])
    advance = cycle_advance(REF, osc)
    assert round(advance[40]) == 25
    assert round(advance[39]) == 24 and round(advance[41]) == 24
    assert count_error(np.round(advance)) == 1


@pytest.mark.parametrize("osc", [oscillator(T_VCO, start=REF[50] + 0.1e-9, stop=REF[51]), np.array([1e-9, 0.5e-9])])
def test_cycle_advance_without_a_whole_interval(osc):
    with pytest.raises(MeasureError):
        cycle_advance(REF, osc)


def test_feedback_at_25_24_of_the_reference_fails_the_count():
    print("VCO at 24 fref, feedback edges at 25/24 of the reference rate")
    osc = oscillator(T_VCO)
    fb = 1e-9 + T_REF * 24 / 25 * np.arange(100)
    cycles = cycle_advance(fb, osc)
    assert cycles == pytest.approx(np.full(cycles.size, 23.04), abs=1e-9)
    assert count_error(cycles) == 1


def test_feedback_in_lock_counts_24_through_a_phase_slide():
    print("feedback edges sliding 4 ps a cycle against a VCO at 24 fref")
    fb = REF + 4e-12 * np.arange(100)
    cycles = cycle_advance(fb, oscillator(T_VCO))
    assert cycles == pytest.approx(np.full(99, 24 * (1 + 4e-12 / T_REF)), rel=1e-9)
    assert count_error(cycles) == 0


def test_feedback_that_swallows_a_cycle_counts_25():
    print("one feedback interval spans 25 VCO cycles")
    fb = np.concatenate([REF[:41], REF[41:] + T_VCO])
    cycles = cycle_advance(fb, oscillator(T_VCO))
    assert cycles[40] == pytest.approx(25.0, abs=1e-9)
    assert count_error(cycles) == 1
