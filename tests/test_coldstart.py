"""Cold start bench tests"""

import numpy as np
import pytest

from benches.coldstart import (DAMPED, ENGAGE, HELD, HOLD_SIEMENS, LOGIC_FLOOR, RELEASE, SEQUENCES, deck,
                               early_pgood, hold_current, quiet, ramp, resting, running, stress_peak, worst)
from measure import MeasureError

TIME = np.linspace(0.0, 10e-6, 101)


def devices():
    return [
        ("xtop.xvco.xmref", "sg13_lv_nmos", ["xtop.ib_vco", "xtop.ib_vco", "xtop.xvco.ref_src", "0"]),
        ("xtop.xcp.xbs", "sg13_lv_nmos", ["xtop.xcp.sb", "vdd", "0", "0"]),
        ("xtop.xldo.xni", "sg13_hv_nmos", ["xtop.ib_ldo", "xtop.ib_ldo", "0", "0"]),
    ]


def waves():
    """ib_vco peaks at 2.0 V at 3 us, the pump's switch holds 1.0 V across it at 6 us, the hv device sees 2.4 V."""
    return {
        "time": TIME,
        "v(xtop.ib_vco)": 2.0 * np.exp(-((TIME - 3e-6) / 1e-6) ** 2),
        "v(xtop.xvco.ref_src)": np.zeros(TIME.size),
        "v(xtop.xcp.sb)": np.where(np.isclose(TIME, 6e-6), 1.0, 0.2),
        "v(vdd)": np.zeros(TIME.size),
        "v(xtop.ib_ldo)": np.full(TIME.size, 2.4),
    }


def test_peak_names_device_pair_and_time():
    print("ib_vco at 2.0 V against ground at 3 us, the hv diode left out")
    volts, path, pair, at = stress_peak(devices(), waves())
    assert volts == pytest.approx(2.0)
    assert path == "xtop.xvco.xmref"
    assert pair == ("d", "s")
    assert at == pytest.approx(3e-6)


def test_peak_follows_the_larger_in_either_order():
    print("the pump's switch raised to 2.2 V, devices listed both ways")
    data = waves()
    data["v(xtop.xcp.sb)"] = np.where(np.isclose(TIME, 6e-6), 2.2, 0.2)
    for order in (devices(), devices()[::-1]):
        volts, path, pair, at = stress_peak(order, data)
        assert (volts, path, pair) == (pytest.approx(2.2), "xtop.xcp.xbs", ("d", "g"))
        assert at == pytest.approx(6e-6)


def test_peak_refuses_missing_or_garbled_waves():
    print("missing node, NaN, short trace and time running backwards")
    data = waves()
    del data["v(xtop.xcp.sb)"]
    with pytest.raises(MeasureError):
        stress_peak(devices(), data)
    data = waves()
    data["v(xtop.ib_vco)"][10] = np.nan
    with pytest.raises(MeasureError):
        stress_peak(devices(), data)
    data = waves()
    data["v(xtop.xvco.ref_src)"] = np.zeros(TIME.size - 1)
    with pytest.raises(MeasureError):
        stress_peak(devices(), data)
    data = waves()
    data["time"] = TIME[::-1]
    with pytest.raises(MeasureError):
        stress_peak(devices(), data)
    with pytest.raises(MeasureError):
        stress_peak([devices()[2]], waves())


def test_worst_takes_the_larger_sequence_in_either_order():
    print("vin first at 1.25 V against vdd first at 2.50 V, both orders")
    low = (1.25, "xtop.xwin.xlp2", ("g", "b"), 1.7e-6)
    high = (2.5, "xtop.xvco.xmref", ("d", "b"), 2.1e-6)
    assert worst({"vin_first": low, "vdd_first": high}) == ("vdd_first", high)
    assert worst({"vdd_first": high, "vin_first": low}) == ("vdd_first", high)
    assert worst({"vin_first": high, "vdd_first": low}) == ("vin_first", high)


def test_worst_refuses_empty_or_garbled_results():
    print("no sequence, a NaN figure and a short result")
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"vin_first": (float("nan"), "x", ("d", "s"), 0.0)})
    with pytest.raises(MeasureError):
        worst({"vin_first": (1.0, "x")})


def test_quiet_reads_differential_swing_only():
    print("a 20 mV tank differential on a rising common mode, judged over the run and from 5 us")
    rising = np.linspace(0.0, 1.8, TIME.size)
    wobble = 0.01 * np.sin(2 * np.pi * TIME / 1e-6)
    data = {"time": TIME, "v(xtop.tank_p)": rising + wobble, "v(xtop.tank_n)": rising - wobble}
    assert quiet(data, 0.0)["tank"] == pytest.approx(0.04, rel=0.05)
    assert quiet(data, 5e-6)["tank"] == pytest.approx(0.04, rel=0.05)
    data["v(xtop.tank_n)"] = rising
    assert quiet(data, 0.0)["tank"] == pytest.approx(0.02, rel=0.05)


def test_quiet_refuses_missing_nodes_or_window():
    print("tank node missing, window past the end")
    data = {"time": TIME, "v(xtop.tank_p)": np.zeros(TIME.size)}
    with pytest.raises(MeasureError):
        quiet(data, 0.0)
    data["v(xtop.tank_n)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        quiet(data, 10.5e-6)


def held_waves(release, swing, fb_period):
    """Every held pair balanced until release and at swing peak-to-peak after it, with fb toggling after it."""
    time = np.concatenate([np.linspace(0.0, release, 201), release + np.linspace(1e-12, 12e-9, 1200)])
    after = time > release
    data = {"time": time}
    for index, pair in enumerate(HELD):
        common = np.full(time.size, 0.9)
        wobble = np.where(after, swing / 4 * np.sin(2 * np.pi * 2.5e9 * time + index), 0.0)
        data[f"v({pair}_p)"] = common + wobble
        data[f"v({pair}_n)"] = common - wobble
    toggling = np.sin(2 * np.pi * (time - release) / fb_period) > 0
    data["v(fb)"] = np.where(after & toggling, 1.2, 0.0)
    return data


def test_hold_current_reads_the_largest_pair_before_release():
    print("ring2 held 10 uV apart until the release; the window's swing is not counted")
    release = 9e-6
    data = held_waves(release, 0.4, 3e-9)
    apart = np.where(data["time"] < release - RELEASE, 10e-6, 0.0)
    data["v(xtop.xilfd.ring2_p)"] = data["v(xtop.xilfd.ring2_p)"] + apart
    amps, pair, peak = hold_current(data, 1e-6, release)
    assert pair == "xtop.xilfd.ring2"
    assert amps == pytest.approx(HOLD_SIEMENS * 10e-6, rel=1e-3)
    assert peak == pytest.approx(HOLD_SIEMENS * 10e-6)


def test_hold_current_averages_a_short_pulse():
    print("div24 pulled 1 mV apart at one sample, 45 ns apart: its mean over a bin of about a microsecond is 45 ns of the peak")
    release = 9e-6
    data = held_waves(release, 0.4, 3e-9)
    pulse = np.zeros(data["time"].size)
    pulse[100] = 1e-3
    data["v(xtop.div24_p)"] = data["v(xtop.div24_p)"] + pulse
    amps, pair, peak = hold_current(data, 1e-6, release)
    assert pair == "xtop.div24"
    assert peak == pytest.approx(HOLD_SIEMENS * 1e-3)
    assert amps == pytest.approx(HOLD_SIEMENS * 1e-3 * 45e-9 / 1e-6, rel=0.02)


def test_running_counts_swing_and_fb_edges_in_the_window():
    print("every pair at 0.4 V peak-to-peak and fb at 3 ns after release; then ring1 left at rest")
    release = 9e-6
    data = held_waves(release, 0.4, 3e-9)
    swings, edges = running(data, release, 1.2)
    assert min(swings.values()) == pytest.approx(0.4, rel=0.02)
    assert edges >= 7
    data["v(xtop.xilfd.ring1_n)"] = data["v(xtop.xilfd.ring1_p)"]
    swings, _ = running(data, release, 1.2)
    assert swings["xtop.xilfd.ring1"] == pytest.approx(0.0)


def test_running_refuses_missing_fb_or_pair():
    print("fb missing, then a held pair missing")
    data = held_waves(9e-6, 0.4, 3e-9)
    del data["v(fb)"]
    with pytest.raises(MeasureError):
        running(data, 9e-6, 1.2)
    data = held_waves(9e-6, 0.4, 3e-9)
    del data["v(xtop.div24_n)"]
    with pytest.raises(MeasureError):
        running(data, 9e-6, 1.2)
    with pytest.raises(MeasureError):
        hold_current(data, 1e-6, 9e-6)
    with pytest.raises(MeasureError):
        resting(data, 9e-6)


def test_hold_current_skips_the_time_before_the_holds_engage():
    print("ring1 1 mV apart until 1.9 us, before the holds engage at 2 us, balanced after")
    release = 9e-6
    data = held_waves(release, 0.4, 3e-9)
    data["v(xtop.xilfd.ring1_p)"] = data["v(xtop.xilfd.ring1_p)"] + np.where(data["time"] < 1.9e-6, 1e-3, 0.0)
    amps, _, peak = hold_current(data, 2e-6 - ENGAGE, release)
    assert amps == pytest.approx(0.0) and peak == pytest.approx(0.0)
    assert resting(data, release)["xtop.xilfd.ring1"] == pytest.approx(1e-3)


def test_resting_reads_each_pair_before_the_release_only():
    print("every pair balanced before release, div12 60 mV apart for one sample, 0.4 V swing after release")
    release = 9e-6
    data = held_waves(release, 0.4, 3e-9)
    assert max(resting(data, release).values()) == pytest.approx(0.0)
    data["v(xtop.div12_n)"][50] -= 0.06
    swings = resting(data, release)
    assert max(swings, key=swings.get) == "xtop.div12"
    assert swings["xtop.div12"] == pytest.approx(0.06)


def test_ramps_hold_the_late_supply_off():
    print("vin first holds vdd at 1 mV, vdd first holds vin")
    assert ramp("vvdd", "vdd", 14e-6, 1e-6, "{vdd}") == "vvdd vdd 0 pwl(0 0.001 1.4000e-05 0.001 1.5000e-05 {vdd})"
    assert ramp("vvin", "vin", 0.0, 100e-9, "{vin}") == "vvin vin 0 pwl(0 0.001 1.0000e-07 {vin})"
    first, second = SEQUENCES
    assert first.name == "vin_first" and first.vin_at == 0 and first.vdd_at > 10e-6
    assert second.name == "vdd_first" and second.vdd_at == 0 and second.vin_at > 1e-6
    for sequence in SEQUENCES:
        assert sequence.stop > max(sequence.vin_at, sequence.vdd_at) + 1e-6


def test_deck_holds_the_logic_reset_codes():
    print("VCO off, preset on, band 8, trim and pump code 0")
    text = deck(SEQUENCES[0])
    line = next(line for line in text.splitlines() if line.startswith("xtop "))
    pins = line.split()[1:-1]
    assert pins[6:10] == ["0", "0", "0", "vdd"]
    assert pins[10:17] == ["0"] * 7
    assert pins[17:20] == ["0"] * 3
    assert pins[20:22] == ["0", "vdd"]
    assert "cload_p clk_p 0 100f" in text


def test_deck_holds_every_pair_until_the_window():
    print("one hold a pair, on after the late ramp, off in the ns before the window, and the ring kicked as it opens")
    for sequence in SEQUENCES:
        text = deck(sequence)
        holds = [line for line in text.splitlines() if line.startswith("bhold")]
        assert len(holds) == len(HELD)
        for pair, line in zip(HELD, holds):
            assert f"v({pair}_p,{pair}_n)*v(hold)" in line
        control = next(line for line in text.splitlines() if line.startswith("vhold "))
        assert control.startswith(f"vhold hold 0 pwl(0 0 {sequence.hold_at:.6e} 0 {sequence.hold_at + ENGAGE:.6e} 1 ")
        assert f"{sequence.release - RELEASE:.6e} 1 {sequence.release:.6e} 0)" in control
        assert sequence.hold_at > max(sequence.vin_at, sequence.vdd_at) + 1e-6
        assert sequence.release > sequence.hold_at + 0.5e-6
        assert f"pulse(0 200u {sequence.release + 20e-12:.6e}" in text


def test_deck_damps_the_vdd_first_run_only():
    print("vdd first damps the trapezoidal rule, vin first leaves it undamped")
    first, second = SEQUENCES
    assert not any(line.lower().startswith(".option") for line in deck(first).splitlines())
    options = [line for line in deck(second).splitlines() if line.lower().startswith(".option")]
    assert options == [f".option xmu={DAMPED:g}"]
    assert 0.0 < DAMPED < 0.5


def start_waves(high_spans, vin_level=2.5):
    """vdd up in 1 us, vin from 1.5 us, vdd18 rising from 2 to 6 us to 1.8 V, pgood at vdd inside high_spans."""
    time = np.linspace(0.0, 10e-6, 10001)
    vdd = np.clip(time / 1e-6, 0.0, 1.0) * 1.2
    vin = np.clip((time - 1.5e-6) / 0.1e-6, 0.0, 1.0) * vin_level
    rail = np.clip((time - 2e-6) / 4e-6, 0.0, 1.0) * 1.8
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in high_spans:
        inside |= (time >= start) & (time <= stop)
    return {"time": time, "v(vdd)": vdd, "v(vin)": vin, "v(xtop.vdd18)": rail, "v(pgood)": np.where(inside, vdd, 0.0)}


def test_early_pgood_finds_pgood_high_before_the_rail():
    print("pgood high from 0.5 to 1.8 us with vin absent, then again from 6.5 us")
    flag = early_pgood(start_waves([(0.5e-6, 1.8e-6), (6.5e-6, 10e-6)]))
    first, last, highest = flag.early
    assert first == pytest.approx(0.5e-6, abs=2e-9) and last == pytest.approx(1.8e-6, abs=2e-9)
    assert highest == pytest.approx(1.2)
    assert flag.rise == pytest.approx(0.5e-6, abs=2e-9)
    assert flag.rail == pytest.approx(0.0) and flag.vin == pytest.approx(0.0)
    assert flag.rises == 2


def test_early_pgood_passes_pgood_after_the_rail():
    print("pgood high from 6.5 us, after vdd18 reaches 1.8 V at 6 us; then from 5.95 us at 0.9875 of the rail")
    flag = early_pgood(start_waves([(6.5e-6, 10e-6)]))
    assert flag.early is None
    assert flag.rise == pytest.approx(6.5e-6, abs=2e-9)
    assert flag.rail_share == pytest.approx(1.0)
    assert flag.judged > 0 and flag.rises == 1
    flag = early_pgood(start_waves([(5.95e-6, 10e-6)]))
    assert flag.early is None and flag.rail_share == pytest.approx(0.9875, abs=1e-3)
    flag = early_pgood(start_waves([(5.85e-6, 10e-6)]))
    assert flag.early[0] == pytest.approx(5.85e-6, abs=2e-9) and flag.early[1] < 5.9e-6


def test_early_pgood_reads_the_later_span_in_either_order():
    print("two early spans, 0.5 to 0.6 us and 3 to 3.2 us, listed both ways")
    for spans in ([(0.5e-6, 0.6e-6), (3e-6, 3.2e-6), (7e-6, 10e-6)], [(7e-6, 10e-6), (3e-6, 3.2e-6), (0.5e-6, 0.6e-6)]):
        first, last, _ = early_pgood(start_waves(spans)).early
        assert first == pytest.approx(0.5e-6, abs=2e-9) and last == pytest.approx(3.2e-6, abs=2e-9)


def test_early_pgood_ignores_pgood_below_the_logic_floor():
    print("pgood at 0.8 of vdd while vdd is under the floor, then low until 7 us; then at 0.4 of vdd until 7 us")
    data = start_waves([(7e-6, 10e-6)])
    below = data["v(vdd)"] < LOGIC_FLOOR
    data["v(pgood)"] = np.where(below, 0.8 * data["v(vdd)"], data["v(pgood)"])
    flag = early_pgood(data)
    assert flag.early is None and flag.rise == pytest.approx(7e-6, abs=2e-9)
    data["v(pgood)"] = np.where(data["v(vdd)"] < 1.5 * LOGIC_FLOOR, 0.8 * data["v(vdd)"], data["v(pgood)"])
    assert early_pgood(data).early[0] == pytest.approx(0.25e-6, abs=2e-9)
    data["v(pgood)"] = np.where(data["time"] < 7e-6, 0.4 * data["v(vdd)"], data["v(vdd)"])
    assert early_pgood(data).early is None


def test_early_pgood_holds_the_rail_down_while_vin_is_under_its_minimum():
    print("vdd18 up at 6 us but vin at 2.30 V, then vin at exactly 2.375 V as at ss_hot")
    assert early_pgood(start_waves([(6.5e-6, 10e-6)], vin_level=2.30)).early is not None
    assert early_pgood(start_waves([(6.5e-6, 10e-6)], vin_level=2.375)).early is None


def test_early_pgood_refuses_missing_or_garbled_waves():
    print("pgood missing, NaN in vin, short rail, time running backwards, pgood never high")
    data = start_waves([(6.5e-6, 10e-6)])
    del data["v(pgood)"]
    with pytest.raises(MeasureError):
        early_pgood(data)
    data = start_waves([(6.5e-6, 10e-6)])
    data["v(vin)"][500] = np.nan
    with pytest.raises(MeasureError):
        early_pgood(data)
    data = start_waves([(6.5e-6, 10e-6)])
    data["v(xtop.vdd18)"] = data["v(xtop.vdd18)"][:-1]
    with pytest.raises(MeasureError):
        early_pgood(data)
    data = start_waves([(6.5e-6, 10e-6)])
    data["time"] = data["time"][::-1]
    with pytest.raises(MeasureError):
        early_pgood(data)
    with pytest.raises(MeasureError):
        early_pgood(start_waves([]))
