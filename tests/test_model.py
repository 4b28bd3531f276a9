"""Loop model tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model.loop import (
    LoopParameters,
    closed_loop,
    closed_loop_bandwidth,
    crossover,
    error_transfer,
    jitter_rms,
    linear_step_response,
    lock_error,
    loop_transfer,
    main,
    open_loop,
    peaking_db,
    phase_margin,
    phase_step_response,
    sampled_bandwidth,
    sampled_closed_loop,
    supply_jitter_peak,
)

# The first plan's filter, against whose figures the model was checked
PLAN_FILTER = {"r1": 6e3, "c1": 60e-12, "c2": 1e-12, "r3": 2e3, "c3": 1e-12}
PLAN = LoopParameters(icp=200e-6, kvco=350e6, **PLAN_FILTER)
FVCO = 12e9

# C2 and C3 shrunk to nothing leave the classic second-order loop K (1 + s tau) / s^2
SECOND_ORDER = LoopParameters(icp=200e-6, kvco=350e6, c2=1e-18, c3=1e-18)
K = SECOND_ORDER.icp * SECOND_ORDER.kvco / (SECOND_ORDER.n * SECOND_ORDER.c1)
TAU = SECOND_ORDER.r1 * SECOND_ORDER.c1


# Default loop

def test_default_crossover():
    assert crossover(PLAN) == pytest.approx(2.7e6, rel=0.03)


def test_default_phase_margin():
    assert phase_margin(PLAN) == pytest.approx(68, rel=0.03)


def test_default_bandwidth():
    assert closed_loop_bandwidth(PLAN) == pytest.approx(3.9e6, rel=0.03)


def test_default_peaking():
    assert peaking_db(PLAN) == pytest.approx(1.05, rel=0.05)


def test_default_error_transfer_at_10_mhz():
    assert error_transfer(PLAN, 10e6) == pytest.approx(1.15, rel=0.03)


def test_double_pump_current_doubles_crossover():
    ratio = crossover(LoopParameters(icp=400e-6, kvco=350e6, **PLAN_FILTER)) / crossover(PLAN)
    assert 1.7 < ratio < 2.2


def test_kvco_and_icp_enter_as_a_product():
    swapped = LoopParameters(icp=100e-6, kvco=700e6, **PLAN_FILTER)
    assert crossover(swapped) == pytest.approx(crossover(PLAN), rel=1e-9)


# Second-order loop in closed form

def test_second_order_crossover():
    omega = math.sqrt((K ** 2 * TAU ** 2 + math.sqrt(K ** 4 * TAU ** 4 + 4 * K ** 2)) / 2)
    assert crossover(SECOND_ORDER) == pytest.approx(omega / (2 * math.pi), rel=1e-5)


def test_second_order_phase_margin():
    omega = 2 * math.pi * crossover(SECOND_ORDER)
    assert phase_margin(SECOND_ORDER) == pytest.approx(math.degrees(math.atan(omega * TAU)), rel=1e-5)


def test_second_order_bandwidth():
    natural = math.sqrt(K)
    damping = TAU * natural / 2
    spread = 1 + 2 * damping ** 2
    omega = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    assert closed_loop_bandwidth(SECOND_ORDER) == pytest.approx(omega / (2 * math.pi), rel=1e-5)


# Transfer functions

def test_rational_form_matches_the_network():
    frequencies = np.array([1e4, 3e5, 2.7e6, 40e6, 200e6])
    rational = loop_transfer(PLAN)(2j * np.pi * frequencies)
    assert np.allclose(rational, open_loop(PLAN, frequencies), rtol=1e-9)


def test_error_transfer_limits():
    assert error_transfer(PLAN, 1e3) < 1e-3
    assert error_transfer(PLAN, 10e9) == pytest.approx(1, abs=1e-6)


def test_closed_loop_tracks_below_bandwidth():
    assert closed_loop(PLAN, 1e3) == pytest.approx(PLAN.n, rel=1e-4)


def test_sampled_and_continuous_closed_loops_agree_in_band():
    frequencies = np.geomspace(1e4, 5e6, 30)
    sampled = sampled_closed_loop(PLAN, frequencies)
    assert np.allclose(np.abs(sampled), np.abs(closed_loop(PLAN, frequencies)), rtol=0.01)


def test_sampled_bandwidth_matches_continuous():
    assert sampled_bandwidth(PLAN) == pytest.approx(closed_loop_bandwidth(PLAN), rel=0.01)


def test_sampled_loop_departs_near_a_tenth_of_fref():
    fast = LoopParameters(icp=2e-3, kvco=350e6, c1=6e-12, c2=0.1e-12, c3=0.1e-12)
    assert closed_loop_bandwidth(fast) == pytest.approx(39e6, rel=0.01)
    assert sampled_bandwidth(fast) / closed_loop_bandwidth(fast) > 1.03


# Sampled step response

def test_step_response_is_mirrored():
    _, late, late_vtune = phase_step_response(PLAN, 200e-12, 400)
    _, early, early_vtune = phase_step_response(PLAN, -200e-12, 400)
    assert np.allclose(late, -early, rtol=0, atol=1e-18)
    assert np.allclose(late_vtune, -early_vtune, rtol=0, atol=1e-12)


def test_delayed_reference_pulls_vtune_down():
    times, errors, vtune = phase_step_response(PLAN, 200e-12, 10, v0=0.6)
    assert times[0] == pytest.approx(200e-12)
    assert errors[0] == pytest.approx(-200e-12)
    assert vtune[0] == pytest.approx(0.6)
    assert np.all(np.diff(vtune[:5]) < 0)
    assert np.all(np.diff(errors[:5]) > 0)


def test_late_feedback_pushes_vtune_up():
    _, errors, vtune = phase_step_response(PLAN, 0, 10, v0=0.6, offset0=100e-12)
    assert errors[0] == pytest.approx(100e-12)
    assert np.all(np.diff(vtune[:5]) > 0)


def test_slow_vco_settles_at_the_right_vtune():
    _, errors, vtune = phase_step_response(PLAN, 0, 3000, v0=0.6, df0_hz=-5e6)
    assert errors[1] > 0
    assert vtune[-1] == pytest.approx(0.6 + 5e6 / PLAN.kvco, abs=1e-6)
    assert abs(errors[-1]) < 1e-15


def test_step_response_settles():
    _, errors, _ = phase_step_response(PLAN, 200e-12, 1500)
    assert np.max(np.abs(errors[-50:])) < 0.1e-12


def test_step_response_follows_the_continuous_loop():
    times, errors, _ = phase_step_response(PLAN, 200e-12, 400)
    linear = linear_step_response(PLAN, 200e-12, times - times[0])
    assert linear[0] == pytest.approx(-200e-12)
    assert np.max(np.abs(errors - linear)) < 0.03 * 200e-12


def test_large_error_is_limited_by_the_pfd_range():
    _, _, vtune = phase_step_response(PLAN, 0, 2, offset0=5e-9)
    _, _, saturated = phase_step_response(PLAN, 0, 2, offset0=PLAN.period - PLAN.reset_delay)
    assert vtune[1] == pytest.approx(saturated[1], rel=1e-12)


def test_three_starting_voltages():
    _, errors, vtune = phase_step_response(PLAN, 0, 3000, v0=(0.50, 0.55, 0.60))
    assert vtune[0] == pytest.approx(0.60)
    assert np.min(vtune[:20]) < 0.53
    assert errors[10] > 0
    assert vtune[-1] == pytest.approx(0.60, abs=1e-6)


def test_lock_error_takes_the_tail():
    _, errors, _ = phase_step_response(PLAN, 200e-12, 300)
    assert lock_error(PLAN, 200e-12, 300) == pytest.approx(np.max(np.abs(errors[-50:])))
    assert lock_error(PLAN, 200e-12, 300, last=10) == pytest.approx(np.max(np.abs(errors[-10:])))
    assert lock_error(PLAN, 200e-12, 1500) < lock_error(PLAN, 200e-12, 300)


# Jitter

def test_reference_noise_in_band():
    density = 1e-14
    total, parts = jitter_rms(PLAN, {"ref": (lambda f: np.full_like(f, density), "ref")}, 1e3, 30e3)
    expected = PLAN.n * math.sqrt(density * 29e3) / (2 * math.pi * FVCO)
    assert parts["ref"] == pytest.approx(expected, rel=1e-3)
    assert total == parts["ref"]


def test_vco_noise_out_of_band():
    density = 1e-10
    sources = {"vco": (lambda f: density * (1e6 / f) ** 2, "vco")}
    _, parts = jitter_rms(PLAN, sources, 1e9, 1e10)
    expected = math.sqrt(density * 1e12 * (1 / 1e9 - 1 / 1e10)) / (2 * math.pi * FVCO)
    assert parts["vco"] == pytest.approx(expected, rel=1e-3)


def test_pump_noise_in_band():
    density = 1e-22
    _, parts = jitter_rms(PLAN, {"pump": (lambda f: np.full_like(f, density), "pump")}, 1e3, 30e3)
    expected = PLAN.n * math.sqrt(density * 29e3) / (PLAN.icp * FVCO)
    assert parts["pump"] == pytest.approx(expected, rel=1e-3)


def test_jitter_adds_in_quadrature():
    sources = {
        "vco": (lambda f: 1e-8 * (1e6 / f) ** 2, "vco"),
        "pump": (lambda f: np.full_like(f, 1e-22), "pump"),
    }
    total, parts = jitter_rms(PLAN, sources)
    assert total == pytest.approx(math.hypot(parts["vco"], parts["pump"]))
    assert parts["vco"] > 0 and parts["pump"] > 0


def test_vco_noise_is_suppressed_in_band():
    sources = {"vco": (lambda f: 1e-8 * (1e6 / f) ** 2, "vco")}
    _, inside = jitter_rms(PLAN, sources, 10e3, 100e3)
    free = math.sqrt(1e-8 * 1e12 * (1 / 10e3 - 1 / 100e3)) / (2 * math.pi * FVCO)
    assert inside["vco"] < 0.01 * free


# Supply jitter

def test_supply_jitter_of_the_plan():
    assert supply_jitter_peak(PLAN, 10e6, 375e3) == pytest.approx(0.57e-12, rel=0.03)


def test_supply_jitter_scales_with_deviation():
    assert supply_jitter_peak(PLAN, 10e6, 750e3) == pytest.approx(2 * supply_jitter_peak(PLAN, 10e6, 375e3))


def test_supply_jitter_far_above_bandwidth():
    expected = 1e6 / (2 * math.pi * 1e9 * FVCO)
    assert supply_jitter_peak(PLAN, 1e9, 1e6) == pytest.approx(expected, rel=1e-4)


# Printed figures

def test_command_prints_the_table(capsys):
    main(["--cycles", "100"])
    printed = capsys.readouterr().out
    assert "Icp 200 uA" in printed
    for name in ("crossover_mhz", "phase_margin_deg", "loop_bw_mhz", "sij_ps", "lock_error_ps"):
        assert name in printed


def test_command_rejects_a_bad_parameter():
    with pytest.raises(SystemExit) as stopped:
        main(["--icp", "-200e-6"])
    assert stopped.value.code == 2


# Garbled inputs

@pytest.mark.parametrize("changes", [
    {"icp": -200e-6},
    {"icp": 0.0},
    {"kvco": float("nan")},
    {"kvco": float("inf")},
    {"n": 0},
    {"n": 24.5},
    {"c1": -60e-12},
    {"fref": "fast"},
    {"icp": None},
    {"icp": True},
    {"reset_delay": -1e-12},
    {"reset_delay": 1.5e-9},
])
def test_bad_parameters(changes):
    values = {"icp": 200e-6, "kvco": 350e6, **changes}
    with pytest.raises(ValueError):
        LoopParameters(**values)


def test_parameters_changed_after_creation_are_checked():
    parameters = LoopParameters(icp=200e-6, kvco=350e6)
    parameters.icp = -1.0
    with pytest.raises(ValueError):
        crossover(parameters)


@pytest.mark.parametrize("call", [
    lambda: open_loop(PLAN, -1e6),
    lambda: error_transfer(PLAN, float("nan")),
    lambda: phase_step_response(PLAN, float("nan"), 100),
    lambda: phase_step_response(PLAN, 200e-12, 0),
    lambda: phase_step_response(PLAN, 200e-12, 10.5),
    lambda: phase_step_response(PLAN, 200e-12, 10, v0=(0.5, 0.6)),
    lambda: phase_step_response(PLAN, 200e-12, 10, df0_hz=float("inf")),
    lambda: lock_error(PLAN, 200e-12, 40),
    lambda: supply_jitter_peak(PLAN, 0, 375e3),
    lambda: supply_jitter_peak(PLAN, 10e6, -375e3),
    lambda: jitter_rms(PLAN, {}),
    lambda: jitter_rms(PLAN, {"vco": (lambda f: 1e-10 / f, "divider")}),
    lambda: jitter_rms(PLAN, {"vco": (lambda f: -1e-10 / f, "vco")}),
    lambda: jitter_rms(PLAN, {"vco": (lambda f: 1e-10 / f, "vco")}, 1e6, 1e4),
])
def test_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


def test_default_filter_is_the_drawn_one():
    print("the model's default R1, C1, C2, R3 and C3 against the values written beside the devices of blocks/lpf.sp")
    text = (Path(__file__).resolve().parents[1] / "blocks/lpf.sp").read_text()
    scale = {"kOhm": 1e3, "pF": 1e-12}
    drawn = {name.lower(): float(value) * scale[unit]
             for name, value, unit in re.findall(r"(?m)^\* (R1|C1|C2|R3|C3) ([0-9.]+) (kOhm|pF)", text)}
    assert sorted(drawn) == ["c1", "c2", "c3", "r1", "r3"]
    defaults = LoopParameters(icp=200e-6, kvco=350e6)
    for name, value in drawn.items():
        print(f"{name}: drawn {value:g}, default {getattr(defaults, name):g}")
        assert getattr(defaults, name) == pytest.approx(value, rel=1e-9)
