"""Tests of the settling run's fits and its behavioural oscillator"""

import subprocess

import numpy as np
import pytest

from benches.settle import (TuningFit, chain_delay, feedback_model, fit_tuning, phase_edges, secant_lock,
                            settling_cycles)
from benches.sim import TARGET
from measure import MeasureError
from measure.waves import read_raw


def cubic(volts):
    offset = np.asarray(volts) - 0.5
    return 12e9 + 550e6 * offset + 800e6 * offset ** 2 - 3e9 * offset ** 3


def test_fit_recovers_a_cubic():
    print("five points on a cubic about 0.5 V")
    volts = [0.44, 0.47, 0.50, 0.53, 0.56]
    fit = fit_tuning(volts, cubic(volts), 0.5)
    assert fit.coefficients == pytest.approx((12e9, 550e6, 800e6, -3e9), rel=1e-6)
    assert (fit.low, fit.high) == (0.44, 0.56)
    assert float(fit.gain(0.5)) == pytest.approx(550e6)
    assert float(fit.gain(0.52)) == pytest.approx(550e6 + 2 * 800e6 * 0.02 - 3 * 3e9 * 0.02 ** 2)


def test_fit_meets_the_target_where_the_cubic_does():
    print("lock voltage by Newton steps")
    volts = [0.44, 0.47, 0.50, 0.53, 0.56]
    fit = fit_tuning(volts, cubic(volts), 0.5)
    lock = fit.lock_voltage(12.01e9)
    assert float(cubic(lock)) == pytest.approx(12.01e9, abs=1.0)
    with pytest.raises(MeasureError):
        fit.lock_voltage(12.2e9)


def test_fit_refuses_bad_points():
    print("too few, repeated, falling and garbled points")
    with pytest.raises(MeasureError):
        fit_tuning([0.4, 0.5, 0.6], [1, 2, 3], 0.5)
    with pytest.raises(MeasureError):
        fit_tuning([0.4, 0.5, 0.5, 0.6], [1, 2, 2, 3], 0.5)
    with pytest.raises(MeasureError):
        fit_tuning([0.4, 0.5, 0.6, 0.7], [4e9, 3e9, 2e9, 1e9], 0.5)
    with pytest.raises(MeasureError):
        fit_tuning([0.4, 0.5, 0.6, float("nan")], [1, 2, 3, 4], 0.5)


def test_expression_is_the_fit_and_flat_outside():
    print("the ngspice expression evaluated in Python")
    fit = TuningFit(centre=0.5, coefficients=(12e9, 550e6, 800e6, -3e9), low=0.44, high=0.56)
    for volts in (0.3, 0.45, 0.5, 0.555, 0.7):
        text = fit.expression("vtune").replace("v(vtune)", repr(volts))
        clamped = min(max(volts, 0.44), 0.56)
        assert eval(text) == pytest.approx(float(fit.frequency(clamped)), rel=1e-12)


def test_chain_delay_traces_each_stage():
    print("a tank at 12 GHz, stages dividing by 3, 2, 2, 2 with their own delays")
    tank = np.arange(0, 20e-9, 1 / 24e9)
    stages = [tank]
    delays = [20e-12, 45e-12, 50e-12, 55e-12]
    for ratio, delay in zip((3, 2, 2, 2), delays):
        stages.append(stages[-1][::ratio] + delay)
    stages.append(stages[-1][::2] + 150e-12)
    result = chain_delay(stages, start=5e-9)
    assert result == pytest.approx(np.full(result.size, sum(delays) + 150e-12), abs=1e-18)
    assert result.size == np.count_nonzero(stages[-1] >= 5e-9)


def test_chain_delay_needs_edges_that_trace_back():
    print("a feedback edge before any tank crossing")
    with pytest.raises(MeasureError):
        chain_delay([[1e-9, 2e-9], [0.5e-9]])
    with pytest.raises(MeasureError):
        chain_delay([[1e-9]])
    with pytest.raises(MeasureError):
        chain_delay([[2e-9, 1e-9], [3e-9]])


def test_secant_lock_on_a_line():
    print("two holds 20 mV apart")
    assert secant_lock((0.50, 11.999e9), (0.52, 12.010e9), 12e9) == pytest.approx(0.50 + 0.02 / 11)
    with pytest.raises(MeasureError):
        secant_lock((0.50, 12.0e9), (0.52, 11.9e9), 12e9)
    with pytest.raises(MeasureError):
        secant_lock((0.50, 12.0e9), (0.50, 12.1e9), 12e9)


def test_settling_cycles_counts_to_the_last_excursion():
    print("a decaying error with a late overshoot")
    errors = np.array([-200, -120, -60, -20, 8, 16, 9, 3, 1, 0.5]) * 1e-12
    assert settling_cycles(errors, 15e-12) == 6
    assert settling_cycles(errors * 0.01, 15e-12) == 0
    with pytest.raises(MeasureError):
        settling_cycles(np.array([-200, -100, -50]) * 1e-12, 15e-12)


def test_phase_edges_of_a_steady_phase():
    print("a phase running 100 ppm fast passes whole periods at known times")
    time = np.linspace(0, 20e-9, 4001)
    phase = (time - 0.75e-9) * (1 + 1e-4)
    edges = phase_edges(time, phase, 2e-9)
    expected = 0.75e-9 + 2e-9 * np.arange(edges.size) / (1 + 1e-4)
    assert edges == pytest.approx(expected, abs=1e-18)


def test_behavioural_feedback_edges_follow_their_phase(tmp_path):
    print("ngspice runs the behavioural oscillator at a held vctrl 10 mV above lock")
    fit = TuningFit(centre=0.5, coefficients=(12e9, 550e6, 0.0, 0.0), low=0.4, high=0.6)
    delay = 640e-12
    deck = "\n".join(["* behavioural feedback check", ".param wire=1",
                      feedback_model(fit, delay, 200e-15, 0.75e-9, 1.2),
                      "vtune vtune 0 0.51", ".save v(fb) v(tau)", ".option method=trap",
                      ".tran 5p 40n 0 5p", ".end", ""])
    (tmp_path / "feedback.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "-r", "feedback.raw", "feedback.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    waves = read_raw(tmp_path / "feedback.raw")
    time, fb = waves["time"], waves["v(fb)"]
    rising = np.flatnonzero((fb[:-1] < 0.6) & (fb[1:] >= 0.6))
    edges = time[rising] + (0.6 - fb[rising]) / (fb[rising + 1] - fb[rising]) * (time[rising + 1] - time[rising])

    # The VCO runs 5.5 MHz fast, so each edge comes earlier by the phase gained since the start
    excess = 5.5e6 / TARGET
    expected = (0.75e-9 + 2e-9 * np.arange(edges.size) + delay * excess) / (1 + excess)
    assert edges == pytest.approx(expected, abs=0.1e-12)
    assert np.diff(edges) == pytest.approx(2e-9 / (1 + excess), abs=0.01e-12)
