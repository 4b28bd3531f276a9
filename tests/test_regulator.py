"""Regulator bench measurement tests"""

import numpy as np
import pytest

from benches.regulator import (dropout, first_reach, input_for, integrated_noise, label, last_rise, least_rejection,
                               load_deck, moving_mean, rail_at, rail_load, read_table, rejection_db, settle_time, step_response,
                               window_mean)
from benches.sim import SimulationError
from measure import MeasureError

FREQ = np.geomspace(10e3, 1e9, 101)


def one_pole(corner_hz, floor):
    """A rail gain of 1/floor at DC that rises as a zero at corner_hz, capped at 0.5."""
    return np.minimum(np.abs(1 + 1j * FREQ / corner_hz) / floor, 0.5)


def test_rejection_reads_a_known_gain():
    print("gain 0.01 everywhere is 40 dB at every frequency")
    gain = np.full(FREQ.size, 0.01)
    assert rejection_db(FREQ, gain, 10e6) == pytest.approx(40.0)
    assert rejection_db(FREQ, gain, 10e3) == pytest.approx(40.0)


def test_rejection_interpolates_in_log_frequency():
    print("a gain that rises 20 dB a decade gives 20 dB less between two points a decade apart")
    freq = np.array([1e6, 1e7])
    gain = np.array([0.001, 0.01])
    assert rejection_db(freq, gain, np.sqrt(1e13)) == pytest.approx(50.0)


def test_least_rejection_finds_the_peak_in_either_order():
    print("a peak of 0.1 at the 51st point is 20 dB wherever it sits in the arrays")
    gain = np.full(FREQ.size, 0.001)
    gain[50] = 0.1
    worst, where = least_rejection(FREQ, gain, (10e3, 1e9))
    assert worst == pytest.approx(20.0)
    assert where == pytest.approx(FREQ[50])
    gain[50], gain[10] = 0.001, 0.1
    worst, where = least_rejection(FREQ, gain, (10e3, 1e9))
    assert where == pytest.approx(FREQ[10])


def test_least_rejection_keeps_to_its_band():
    print("a larger gain outside the band is not taken")
    gain = one_pole(1e6, 1000)
    worst, where = least_rejection(FREQ, gain, (10e3, 1e6))
    assert where <= 1e6 * (1 + 1e-9)
    assert worst == pytest.approx(-20 * np.log10(gain[FREQ <= 1e6 * (1 + 1e-9)].max()))


@pytest.mark.parametrize("freq, gain", [
    (FREQ[::-1], np.full(FREQ.size, 0.01)),
    (FREQ, np.full(FREQ.size - 1, 0.01)),
    (FREQ, np.where(FREQ > 1e6, np.nan, 0.01)),
    (FREQ, np.zeros(FREQ.size)),
    (FREQ, "garbled"),
])
def test_rejection_refuses_bad_input(freq, gain):
    with pytest.raises(MeasureError):
        rejection_db(freq, gain, 1e6)
    with pytest.raises(MeasureError):
        least_rejection(freq, gain, (10e3, 1e9))


def test_rejection_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(MeasureError):
        rejection_db(FREQ, np.full(FREQ.size, 0.01), 2e9)
    with pytest.raises(MeasureError):
        least_rejection(FREQ[FREQ < 1e8], np.full((FREQ < 1e8).sum(), 0.01), (10e3, 1e9))


VIN = np.arange(2.75, 1.6 - 1e-9, -0.005)


def regulated(vin, dropout_volts=0.2, rail=1.8):
    """A rail at `rail` that follows vin less dropout below it, with a 2 mV/V line slope."""
    return np.minimum(rail + 0.002 * (vin - 2.5), vin - dropout_volts)


def test_dropout_has_a_known_answer_in_both_orders():
    print("the rail falls 1% under 1.8 V at 1.782 + 0.2 V of input, so the dropout is 0.2 V")
    rails = regulated(VIN)
    for vin, vout in ((VIN, rails), (VIN[::-1], rails[::-1])):
        volts, level, drop = dropout(vin, vout, 1.8)
        assert level == pytest.approx(1.782)
        assert volts == pytest.approx(1.982, abs=1e-3)
        assert drop == pytest.approx(0.2, abs=1e-3)


def test_dropout_scales_with_the_pass_device():
    print("twice the dropout reads twice")
    assert dropout(VIN, regulated(VIN, 0.4), 1.8)[2] == pytest.approx(0.4, abs=1e-3)


def test_dropout_refuses_a_rail_that_never_regulates_or_never_falls():
    with pytest.raises(MeasureError):
        dropout(VIN, regulated(VIN) - 0.1, 1.8)
    with pytest.raises(MeasureError):
        dropout(VIN[VIN > 2.2], regulated(VIN[VIN > 2.2]), 1.8)
    with pytest.raises(MeasureError):
        dropout(VIN, regulated(VIN)[:-1], 1.8)
    with pytest.raises(MeasureError):
        dropout(np.full(VIN.size, 2.5), regulated(VIN), 1.8)


def test_rail_at_reads_a_line_slope_in_either_order():
    print("a 2 mV/V slope reads 0.5 mV across 2.375 to 2.625 V")
    rails = regulated(VIN)
    for vin, vout in ((VIN, rails), (VIN[::-1], rails[::-1])):
        assert rail_at(vin, vout, 2.625) - rail_at(vin, vout, 2.375) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError):
        rail_at(VIN, rails, 3.0)


def test_input_for_inverts_a_mirror():
    print("a 100:1 mirror needs 137.6 uA for 13.76 mA, whichever way the sweep runs")
    inputs = np.arange(0, 260e-6, 2e-6)
    load = 100 * inputs * (1 + 0.02 * inputs / 260e-6)
    assert input_for(inputs, load, 13.76e-3) == pytest.approx(13.76e-3 / 100, rel=0.02)
    assert input_for(inputs[::-1], load[::-1], 13.76e-3) == pytest.approx(input_for(inputs, load, 13.76e-3))
    with pytest.raises(MeasureError):
        input_for(inputs, load, 40e-3)
    with pytest.raises(MeasureError):
        input_for(inputs, np.zeros(inputs.size), 1e-3)


def test_white_noise_integrates_to_its_known_value():
    print("10 nV/rtHz from 10 kHz to 100 MHz is 100 uV rms")
    freq = np.geomspace(1e3, 1e9, 121)
    assert integrated_noise(freq, np.full(freq.size, 10e-9), (10e3, 100e6)) == pytest.approx(
        10e-9 * np.sqrt(100e6 - 10e3), rel=1e-6)


def test_noise_follows_a_density_that_falls():
    print("a density of 1/f^(1/2) gives the log of the band's ratio")
    freq = np.geomspace(1e3, 1e9, 601)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * np.sqrt(np.log(100e6 / 10e3))
    assert integrated_noise(freq, density, (10e3, 100e6)) == pytest.approx(expected, rel=0.01)


def test_noise_refuses_bad_input():
    freq = np.geomspace(1e3, 1e9, 121)
    with pytest.raises(MeasureError):
        integrated_noise(freq[::-1], np.full(freq.size, 1e-9), (10e3, 100e6))
    with pytest.raises(MeasureError):
        integrated_noise(freq, -np.full(freq.size, 1e-9), (10e3, 100e6))
    with pytest.raises(MeasureError):
        integrated_noise(freq[freq > 1e5], np.full((freq > 1e5).sum(), 1e-9), (10e3, 100e6))


TIME = np.linspace(0, 20e-6, 20001)


def droop(time, at, depth, tau):
    """A rail at 1.8 V that drops by depth at `at` and recovers with time constant tau."""
    after = time >= at
    rail = np.full(time.size, 1.8)
    rail[after] -= depth * np.exp(-(time[after] - at) / tau)
    return rail


def test_step_response_has_a_known_droop_and_settling():
    print("a 100 mV drop that recovers with 1 us settles within 2 mV after 1 us x ln(50)")
    rail = droop(TIME, 5e-6, 0.1, 1e-6)
    start, departure, end, settle = step_response(TIME, rail, 5e-6, 20e-6)
    assert start == pytest.approx(1.8)
    assert departure == pytest.approx(-0.1, rel=1e-3)
    assert end == pytest.approx(1.8, abs=1e-6)
    assert settle == pytest.approx(1e-6 * np.log(50), rel=0.01)


def test_step_response_keeps_the_sign_of_an_overshoot():
    rail = 3.6 - droop(TIME, 5e-6, 0.1, 1e-6)
    assert step_response(TIME, rail, 5e-6, 20e-6)[1] == pytest.approx(0.1, rel=1e-3)


def test_step_response_refuses_a_step_outside_the_run():
    with pytest.raises(MeasureError):
        step_response(TIME, droop(TIME, 5e-6, 0.1, 1e-6), 25e-6, 30e-6)
    with pytest.raises(MeasureError):
        step_response(TIME[::-1], droop(TIME, 5e-6, 0.1, 1e-6), 5e-6, 20e-6)


def test_step_response_refuses_a_rail_still_moving():
    print("a recovery with 10 us has not settled 15 us after its step")
    with pytest.raises(MeasureError):
        step_response(TIME, droop(TIME, 5e-6, 0.1, 10e-6), 5e-6, 20e-6)


def test_settle_time_of_a_known_exponential():
    print("a rise with 2 us stays within 1% of its end after 2 us x ln(100 x share of the end)")
    rail = 1.8 * (1 - np.exp(-TIME / 2e-6))
    expected = -2e-6 * np.log(0.01 * rail[-1] / 1.8 + np.exp(-TIME[-1] / 2e-6))
    assert settle_time(TIME, rail, 0.01) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        settle_time(TIME, np.sin(TIME / 1e-6) + 2, 0.01)


def test_window_and_moving_means_of_a_square_wave():
    print("a 50% square wave between 0 and 2 mA averages 1 mA over whole cycles")
    time = np.linspace(0, 10e-9, 100001)
    current = np.where((time * 1e9) % 1 < 0.5, 2e-3, 0.0)
    edges = np.arange(1, 10) * 1e-9
    assert window_mean(time, current, edges, 1e-9, 9e-9) == pytest.approx(1e-3, rel=1e-3)
    later, means = moving_mean(time, current, 1e-9)
    assert np.allclose(means, 1e-3, rtol=2e-3)
    with pytest.raises(MeasureError):
        window_mean(time, current, edges, 8.5e-9, 9e-9)
    with pytest.raises(MeasureError):
        moving_mean(time, current, 20e-9)


def test_first_reach_from_either_side():
    time = np.linspace(0, 1, 101)
    assert first_reach(time, time, 0.5, 0.0) == pytest.approx(0.5)
    assert first_reach(time, 1 - time, 0.25, 0.0) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        first_reach(time, time, 2.0, 0.0)


def test_last_rise_takes_the_final_assertion():
    print("a flag that rises at 2 us, falls at 4 us and rises for good at 6 us reads 6 us")
    time = np.linspace(0, 10e-6, 10001)
    flag = np.where((time > 2e-6) & (time < 4e-6) | (time > 6e-6), 1.2, 0.0)
    assert last_rise(time, flag, 0.6) == pytest.approx(6e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        last_rise(time, np.where(time < 9e-6, flag, 0.0), 0.6)
    with pytest.raises(MeasureError):
        last_rise(time, np.zeros(time.size), 0.6)


def test_labels():
    assert [label(hertz) for hertz in (10e3, 1e6, 100e6, 1e9)] == ["10khz", "1mhz", "100mhz", "1ghz"]


def test_read_table_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", (0, 1))
    (tmp_path / "short.txt").write_text("1 2\n3 4\n")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "short.txt", (0, 3))
    (tmp_path / "nan.txt").write_text("1 nan\n3 4\n")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "nan.txt", (0, 1))
    (tmp_path / "good.txt").write_text("1 2 1 5\n3 4 3 6\n")
    sweep, third = read_table(tmp_path / "good.txt", (0, 3))
    assert list(third) == [5, 6]


def test_load_deck_places_the_enable_and_the_held_rail():
    print("the load deck holds the rail, drops the regulator and drives vco_en from an inverter")
    deck = load_deck(1.8)
    assert "vheld held 0 1.80000" in deck
    assert "\nxldo " not in deck
    assert " ib_vco en vtune " in deck
    assert "sg13g2_inv_1" in deck
    running = load_deck(1.8, enable=False)
    assert " ib_vco vdd vtune " in running
    assert "sg13g2_inv_1" not in running


def curves():
    volts = np.arange(1.0, 2.501, 0.05)
    return {"off": [volts, 5e-3 * volts], "on": [volts, 7.5e-3 * volts]}


def test_rail_load_scales_each_curve_to_its_running_current():
    print("rest curves of 9 and 13.5 mA at 1.8 V scaled to 9.2 and 13.8 mA")
    text = rail_load(curves(), {"off": 9.2e-3, "on": 13.8e-3}, 1.8)
    off, on = text.split("pwl(v(vout), ")[1:]
    off_points = np.array([float(value) for value in off.split(")")[0].split(",")]).reshape(-1, 2)
    on_points = np.array([float(value) for value in on.split(")")[0].split(",")]).reshape(-1, 2)
    assert np.interp(1.8, *off_points.T) == pytest.approx(9.2e-3, rel=1e-4)
    assert np.interp(1.8, *on_points.T) == pytest.approx(13.8e-3, rel=1e-4)
    assert np.interp(1.5, *on_points.T) == pytest.approx(13.8e-3 * 1.5 / 1.8, rel=1e-3)
    assert off_points[0].tolist() == [0.0, 0.0]
    assert text.startswith("bload vout 0 i = (1 - v(switch)) * pwl(")


def test_rail_load_refuses_bad_curves():
    with pytest.raises(MeasureError):
        rail_load(curves(), {"off": 9.2e-3, "on": 13.8e-3}, 2.8)
    bad = curves()
    bad["on"] = [bad["on"][0][::-1], bad["on"][1]]
    with pytest.raises(MeasureError):
        rail_load(bad, {"off": 9.2e-3, "on": 13.8e-3}, 1.8)
    bad = curves()
    bad["off"] = [bad["off"][0], -bad["off"][1]]
    with pytest.raises(MeasureError):
        rail_load(bad, {"off": 9.2e-3, "on": 13.8e-3}, 1.8)
    bad = curves()
    bad["off"] = [bad["off"][0], bad["off"][1][:-1]]
    with pytest.raises(MeasureError):
        rail_load(bad, {"off": 9.2e-3, "on": 13.8e-3}, 1.8)
