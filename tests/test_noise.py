"""Tests of the jitter estimate's arithmetic"""

import math

import numpy as np
import pytest

from benches.noise import device_line, held, kick_times, phase_steps, triangle_pwl
from benches.sim import SimulationError
from model.jitter import (cyclostationary_phase_noise, edge_noise_density, edge_timing_density, fm_phase_noise,
                          fourier_fit, fourier_values, interpolate_density)

PERIOD = 1 / 12e9


def pwl_points(text):
    values = [float(token) for token in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_triangle_pwl_carries_the_charge():
    print("each triangle holds 10 fC")
    times, amps = pwl_points(triangle_pwl([1e-9, 2e-9], 10e-15, 2e-12))
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(amps, times) == pytest.approx(20e-15, rel=1e-6)
    assert amps.max() == pytest.approx(10e-3)


def test_kick_times_step_through_the_cycle():
    print("kicks 5 cycles apart, each 1/24 of a cycle later in the cycle")
    kicks = kick_times(1e-9, PERIOD, 24, 5)
    offsets = ((kicks - 1e-9) / PERIOD) % 1.0
    assert np.allclose(offsets, np.arange(24) / 24)
    assert np.allclose(np.diff(kicks), PERIOD * (5 + 1 / 24))


def synthetic_edges(kicks, steps, stop, drift=0.0):
    """Rising edges of an oscillator whose phase jumps by steps at kicks and whose period drifts slowly."""
    edges, time, phase_cycles = [], 0.0, 0.0
    count = 0
    while time < stop:
        time = count * PERIOD * (1 + drift * count) - phase_cycles * PERIOD
        count += 1
        jumped = [step for kick, step in zip(kicks, steps) if kick < time]
        phase_cycles = sum(jumped) / (2 * np.pi)
        time = count * PERIOD * (1 + drift * count) - phase_cycles * PERIOD
        edges.append(time)
    return np.array(edges)


def test_phase_steps_recovers_known_steps():
    print("twelve kicks of known phase on a slowly drifting oscillator")
    kicks = kick_times(1e-9, PERIOD, 12, 5)
    truth = 0.02 * np.sin(2 * np.pi * np.arange(12) / 12)
    edges = synthetic_edges(kicks, truth, kicks[-1] + 8 * PERIOD, drift=1e-7)
    steps, positions = phase_steps(edges, kicks, PERIOD)
    assert np.allclose(steps, truth, atol=2e-4)
    # The earlier kicks have moved the edges, so each kick lands that much later in its cycle
    expected = np.arange(12) / 12 + np.concatenate([[0.0], np.cumsum(truth)[:-1]]) / (2 * np.pi)
    apart = (positions - expected + 0.5) % 1.0 - 0.5
    assert np.allclose(apart, 0.0, atol=1e-3)


def test_phase_steps_needs_edges_on_both_sides():
    print("a kick with no edges after it is refused")
    kicks = np.array([1e-9])
    edges = np.arange(0, 12) * PERIOD
    with pytest.raises(ValueError):
        phase_steps(edges, kicks, PERIOD)


def test_fourier_fit_round_trip():
    print("a three-harmonic series is fitted exactly from 24 samples")
    positions = np.arange(24) / 24
    values = 0.3 + np.cos(2 * np.pi * positions) - 0.5 * np.sin(6 * np.pi * positions)
    coefficients = fourier_fit(positions, values, 4)
    assert coefficients[0] == pytest.approx(0.3)
    assert np.allclose(fourier_values(coefficients, [0.1, 0.55]),
                       [0.3 + math.cos(0.2 * math.pi) - 0.5 * math.sin(0.6 * math.pi),
                        0.3 + math.cos(1.1 * math.pi) - 0.5 * math.sin(3.3 * math.pi)])
    with pytest.raises(ValueError):
        fourier_fit(positions[:6], values[:6], 3)


def test_constant_sensitivity_and_white_noise():
    print("a constant ISF and white noise give h^2 S / (2 pi f)^2")
    offsets = np.array([1e5, 1e6])
    sensitivity = np.full(12, 2e12)
    low = np.full((12, 2), 1e-22)
    carrier = np.full(12, 1e-22)
    result = cyclostationary_phase_noise(sensitivity, low, carrier, offsets)
    assert np.allclose(result, 4e24 * 1e-22 / (2 * np.pi * offsets) ** 2)


def test_sine_sensitivity_takes_white_noise_only():
    print("a zero-mean ISF turns white noise into mean(h^2) S and rejects slow noise")
    points = np.arange(12) / 12
    sensitivity = 3e12 * np.sin(2 * np.pi * points)
    offsets = np.array([1e4, 1e6])
    carrier = np.full(12, 1e-22)
    slow = np.tile(np.array([1e-16, 1e-20]), (12, 1))
    result = cyclostationary_phase_noise(sensitivity, slow, carrier, offsets)
    assert np.allclose(result, 0.5 * 9e24 * 1e-22 / (2 * np.pi * offsets) ** 2)


def test_slow_noise_weighted_by_its_own_cycle():
    print("slow noise present in half the cycle reaches the phase through the ISF over that half")
    points = np.arange(12) / 12
    sensitivity = 1e12 * (1 + np.cos(2 * np.pi * points))
    gate = (points < 0.5).astype(float)
    slow = np.outer(gate, [1e-18])
    result = cyclostationary_phase_noise(sensitivity, slow, np.zeros(12), np.array([1e6]))
    expected = np.mean(sensitivity * gate * 1e-9) ** 2 / (2 * np.pi * 1e6) ** 2
    assert result[0] == pytest.approx(expected)


def test_fm_phase_noise():
    print("350 MHz/V on 10 nV/rtHz is 1.225e-11 rad^2/Hz at 1 MHz")
    assert fm_phase_noise(350e6, 1e-16, 1e6) == pytest.approx(1.225e-11)


def test_edge_noise_density_integrates_back():
    print("white timing noise on 500 MHz edges integrates back to its variance over half the rate")
    density = edge_noise_density(0.3e-12, 500e6)
    variance = density * 250e6 / (2 * np.pi * 500e6) ** 2
    assert math.sqrt(variance) == pytest.approx(0.3e-12)


def test_edge_timing_density_below_and_above_half_rate():
    print("noise below half the rate passes, noise above folds in as white")
    frequencies = np.geomspace(1e3, 1e11, 81)
    below = np.where(frequencies < 1e9, 1e-16, 1e-30)
    result = edge_timing_density(frequencies, below, 1e10, 12e9, np.array([1e6]))
    assert result[0] == pytest.approx(1e-16 / 1e20, rel=1e-3)
    flat = np.full_like(frequencies, 1e-18)
    folded = edge_timing_density(frequencies, flat, 1e10, 12e9, np.array([1e6]))
    expected = (1e-18 + 1e-18 * (1e11 - 6e9) / 6e9) / 1e20
    assert folded[0] == pytest.approx(expected, rel=0.02)


def test_interpolate_density_is_a_power_law_between_points():
    print("log-log interpolation follows 1/f between two points")
    frequencies = np.array([1e3, 1e5])
    density = np.array([1e-14, 1e-16])
    assert interpolate_density(frequencies, density, np.array([1e4]))[0] == pytest.approx(1e-15)


def test_device_line_keeps_sizes():
    print("the VCO's tail device with new nodes")
    line = device_line("vco", "xmtail", ["d", "g", "s", "0"], "xcopy")
    assert line.startswith("xcopy d g s 0 sg13_lv_nmos ")
    assert "w=200u" in line and "l=0.5u" in line and "ng=200" in line
    with pytest.raises(SimulationError):
        device_line("vco", "xmissing", ["a"], "xcopy")


def test_held_node_is_sensed():
    print("a held node reads its current through an H source")
    lines = held("probe", "node", 0.5)
    assert lines == ["vh_probe probe_hold 0 0.50000", "vs_probe probe_hold node 0", "hs_probe out_probe 0 vs_probe 1"]
    assert held("bias", "node", 1.2, sensed=False) == ["vh_bias node 0 1.20000"]
