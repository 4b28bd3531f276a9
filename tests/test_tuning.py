"""Tests of the lock-point rules of the model bench"""

import math

import pytest

from benches.calibrate import secant_lock
from benches.sim import SimulationError
from benches.tuning import band_step, calibrated_lock, calibrated_lock_gain, local_gain, lock_voltage

VMID = 0.575


def varactor(volts, below=600e6, above=300e6):
    """A tuning curve steeper below vmid than above, as the varactor's."""
    return (below if volts < VMID else above) * (volts - VMID)


def bands(step, curve):
    """A fake VCO whose bands fall by step a code from 12 GHz at band 6, with vctrl None as vmid."""
    return lambda band, volts: 12.0e9 - step * (band - 6) + curve(VMID if volts is None else volts)


def test_lock_voltage_on_a_line():
    print("secant on a straight line, 450 MHz/V")
    line = lambda volts: 12.0e9 + 450e6 * (volts - VMID)
    assert lock_voltage(line, 12.05e9) == pytest.approx(VMID + 50 / 450, abs=1e-4)
    assert lock_voltage(line, 11.95e9) == pytest.approx(VMID - 50 / 450, abs=1e-4)


def test_lock_voltage_extrapolates_past_the_search_range():
    print("target beyond 0.25 V: the search stops there and extrapolates")
    line = lambda volts: 12.0e9 + 450e6 * (volts - VMID)
    assert lock_voltage(line, 11.8e9) == pytest.approx(VMID - 200 / 450, abs=1e-4)


def test_lock_voltage_refuses_a_falling_curve():
    print("a band whose frequency falls with vctrl")
    with pytest.raises(SimulationError):
        lock_voltage(lambda volts: 12.0e9 - 450e6 * volts, 12.0e9)


def test_secant_lock_probes_vmid_then_the_nominal_gain():
    print("two probes on a 450 MHz/V line, more on a steeper one, each a run")
    for gain, probes in ((450e6, 2), (700e6, 3)):
        asked = []

        def line(volts):
            asked.append(volts)
            return 12.0e9 + gain * (volts - VMID)

        vtune, slope = secant_lock(line, 12.06e9)
        assert asked[0] == VMID
        assert len(asked) == probes
        assert vtune == pytest.approx(VMID + 60e6 / gain, abs=1e-4)
        assert slope == pytest.approx(gain, rel=1e-6)


def test_secant_lock_steps_off_vmid_when_the_target_is_there():
    print("target at vmid: the second probe still moves, so that a slope exists")
    line = lambda volts: 12.0e9 + 450e6 * (volts - VMID)
    vtune, slope = secant_lock(line, 12.0e9 + 1e3)
    assert vtune == pytest.approx(VMID, abs=1e-4)
    assert slope == pytest.approx(450e6, rel=1e-6)


def test_band_step_follows_vwin():
    print("no step inside 0.38 to 0.77 V, else toward the centre")
    assert band_step(0.50) == 0
    assert band_step(0.38) == 0
    assert band_step(0.77) == 0
    assert band_step(0.80) == -1
    assert band_step(0.35) == +1


@pytest.mark.parametrize("garbled", [math.nan, "half"])
def test_band_step_refuses_garbled_input(garbled):
    print(f"vctrl {garbled!r}")
    with pytest.raises(ValueError):
        band_step(garbled)


def test_calibrated_lock_at_the_centre():
    print("12 GHz lands in band 6 at vmid")
    band, vtune = calibrated_lock(bands(130e6, varactor), 12.0e9)
    assert band == 6
    assert vtune == pytest.approx(VMID, abs=1e-4)


def test_calibrated_lock_steps_a_band():
    print("62 MHz above band 6 locks at 0.78 V, so the band steps to 5 and locks at 0.46 V")
    band, vtune = calibrated_lock(bands(130e6, varactor), 12.062e9)
    assert band == 5
    assert vtune == pytest.approx(VMID - 68 / 600, abs=1e-4)


def test_calibrated_lock_steps_at_most_twice():
    print("neither neighbour holds the target: down, up, and the search ends back in band 6 at 0.886 V")
    band, vtune = calibrated_lock(bands(300e6, lambda volts: 450e6 * (volts - VMID)), 12.14e9)
    assert band == 6
    assert vtune == pytest.approx(VMID + 140 / 450, abs=1e-4)


def test_local_gain_is_the_slope_at_the_point():
    print("central difference on a parabola is its slope, 340 MHz/V at 0.60 V")
    parabola = lambda volts: 12.0e9 + 400e6 * (volts - 0.5) - 300e6 * (volts - 0.5) ** 2
    assert local_gain(parabola, 0.60) == pytest.approx(340e6, rel=1e-9)
    assert local_gain(parabola, 0.40) == pytest.approx(460e6, rel=1e-9)


def test_local_gain_refuses_garbled_input():
    print("falling curve, nan vctrl, zero probe")
    with pytest.raises(SimulationError):
        local_gain(lambda volts: 12.0e9 - 450e6 * volts, 0.5)
    with pytest.raises(ValueError):
        local_gain(lambda volts: 12.0e9, math.nan)
    with pytest.raises(ValueError):
        local_gain(lambda volts: 12.0e9, 0.5, probe=0.0)


def test_lock_search_runs_on_its_own_measure():
    print("band search on one curve, lock search on another 5 MHz higher, as the running state reads it")
    searched, locked = [], []
    band_curve = bands(130e6, lambda volts: 450e6 * (volts - VMID))
    settled_curve = lambda band, volts: band_curve(band, volts) + 5e6

    def band_measure(band, volts):
        searched.append((band, volts))
        return band_curve(band, volts)

    def lock_measure(band, volts):
        locked.append((band, volts))
        return settled_curve(band, volts)

    band, vtune, gain = calibrated_lock_gain(band_measure, 12.0e9, lock_measure)
    assert band == 6
    assert vtune == pytest.approx(VMID - 5 / 450, abs=1e-4)
    assert gain == pytest.approx(450e6, rel=1e-6)
    assert all(volts is None for _, volts in searched)
    assert locked and all(volts is not None for _, volts in locked)
    assert (6, VMID) in locked
