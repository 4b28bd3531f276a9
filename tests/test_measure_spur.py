"""Reference ripple and spur tests"""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spur import fundamental, narrowband_spur

PERIOD = 2e-9


def ripple(time, amplitude=1e-3, phase=0.3, slope=0.0, second=0.0):
    omega = 2 * math.pi / PERIOD
    return (0.5 + amplitude * np.cos(omega * time + phase) + second * np.sin(2 * omega * time) + slope * time)


def test_sine_amplitude():
    time = np.linspace(0, 20e-9, 4001)
    assert fundamental(time, ripple(time), 4e-9, PERIOD, 6) == pytest.approx(1e-3, rel=1e-4)


def test_harmonic_and_offset_are_rejected():
    time = np.linspace(0, 20e-9, 4001)
    wave = ripple(time, amplitude=2e-4, second=5e-3)
    assert fundamental(time, wave, 2e-9, PERIOD, 8) == pytest.approx(2e-4, rel=1e-3)


def test_drift_is_removed():
    # A 1 mV a cycle ramp alone would read about 0.32 mV at the fundamental
    time = np.linspace(0, 20e-9, 4001)
    wave = ripple(time, amplitude=1e-4, slope=1e-3 / PERIOD)
    assert fundamental(time, wave, 0, PERIOD, 10) == pytest.approx(1e-4, rel=1e-3)


def test_uneven_steps_and_window_off_the_samples():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 20e-9], rng.uniform(0, 20e-9, 6000)]))
    wave = ripple(time, amplitude=3e-5, phase=-1.1)
    assert fundamental(time, wave, 3.123e-9, PERIOD, 7) == pytest.approx(3e-5, rel=1e-3)


def test_narrow_pulse_train():
    # 1 mV pulses 100 ps wide once a cycle: the fundamental is 2 x 1 mV x 0.05 x sinc(0.05)
    index = np.arange(20001)
    time = index * 1e-12
    wave = np.where(index % 2000 < 100, 1e-3, 0.0)
    expected = 2 * 1e-3 * 0.05 * np.sinc(0.05)
    assert fundamental(time, wave, 0, PERIOD, 10) == pytest.approx(expected, rel=2e-3)


def test_factor_of_two_in_period_is_seen():
    time = np.linspace(0, 20e-9, 4001)
    assert fundamental(time, ripple(time), 0, 2 * PERIOD, 5) < 1e-5


def test_garbled_inputs_fail():
    time = np.linspace(0, 20e-9, 4001)
    wave = ripple(time)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 10e-9, PERIOD, 6)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0, PERIOD, 1)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0, PERIOD, 2.5)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0, -PERIOD, 2)
    with pytest.raises(MeasureError):
        fundamental(time[::-1], wave, 0, PERIOD, 2)
    bad = wave.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        fundamental(time, bad, 0, PERIOD, 2)
    with pytest.raises(MeasureError):
        fundamental(time, wave[:-1], 0, PERIOD, 2)


def test_spur_known_answer():
    # 500 MHz/V and 1 mV at 500 MHz: index 1e-3, sideband 5e-4, -66.02 dBc
    assert narrowband_spur(500e6, 1e-3, 500e6) == pytest.approx(20 * math.log10(5e-4), abs=1e-9)
    assert narrowband_spur(500e6, 2e-3, 500e6) - narrowband_spur(500e6, 1e-3, 500e6) == pytest.approx(6.0206, abs=1e-4)


def test_spur_garbled_inputs_fail():
    for kvco, amplitude, fref in ((0, 1e-3, 5e8), (5e8, -1e-3, 5e8), (5e8, 1e-3, 0), (math.nan, 1e-3, 5e8),
                                  ("fast", 1e-3, 5e8), (5e8, 1.0, 5e8)):
        with pytest.raises(MeasureError):
            narrowband_spur(kvco, amplitude, fref)
