"""Tests of the pump bench's decks and sweeps"""

import re
import shutil
from types import SimpleNamespace

import pytest

from benches import pump
from benches.calibrate import oscillator
from benches.sim import Codes, SimulationError


def pulse(deck, source):
    line = next(line for line in deck.split("\n") if line.startswith(source + " "))
    return [float(word) if not word.startswith("{") else word for word in line[line.index("(") + 1:-1].split()]


def test_pump_deck_edges_in_phase():
    print("reference and feedback from the same kind of source, in phase")
    deck = pump.pump_deck(6, 0, 0.507, 0.0)
    ref, fb = pulse(deck, "vrefsource"), pulse(deck, "vfbsource")
    assert ref == fb
    assert ref[2] + ref[3] / 2 == pytest.approx(pump.FIRST_EDGE)
    assert ref[3] == pytest.approx(60e-12) and ref[6] == pytest.approx(2e-9)
    assert "rrefsource refsource ref 50" in deck and "rfbsource fbsource fb 50" in deck


def test_pump_deck_offset_delays_the_feedback():
    print("a positive offset delays the feedback edge alone")
    deck = pump.pump_deck(6, 0, 0.507, 7e-12)
    assert pulse(deck, "vfbsource")[2] - pulse(deck, "vrefsource")[2] == pytest.approx(7e-12)
    deck = pump.pump_deck(6, 0, 0.507, -7e-12)
    assert pulse(deck, "vfbsource")[2] - pulse(deck, "vrefsource")[2] == pytest.approx(-7e-12)


def test_pump_deck_codes_and_start():
    print("band 5 and icp 6 on the pins, the filter started at the lock point, the pump fed by the bias block")
    deck = pump.pump_deck(5, 6, 0.4321, 0.0)
    assert "xcp vddcp 0 ib_cp up upb dn dnb 0 vdd vdd 0 vmid cpout cpump" in deck
    assert "xvco vdd18 0 ib_vco 0 vtune vdd 0 vdd 0 tank_p tank_n vco" in deck
    assert ".ic v(vcp)=0.43210 v(vtune)=0.43210 v(xlpf.nz)=0.43210" in deck
    assert re.search(r"(?m)^xbias vin vdd 0 .* bias$", deck)
    assert not re.search(r"(?m)^i\w* ", deck)


def test_oscillator_holds_the_pump_output_behind_the_filter():
    print("vctrl set through the filter from the pump's side, every filter node preset")
    deck = oscillator(Codes(band=6, trim=64), vco_en=1, vtune=0.515)
    assert "vvtune vcp 0 0.5150" in deck and "xlpf vcp vtune 0 lpf" in deck
    assert ".ic v(vtune)=0.5150 v(xlpf.nz)=0.5150" in deck
    assert "vvtune vtune" not in deck and "rpreset" not in deck
    plain = oscillator(Codes(band=6, trim=64), vco_en=1, vtune=None)
    assert "rpreset vmid vcp 2k" in plain and "vvtune" not in plain


def test_static_offset_on_a_line():
    print("zero net charge on a straight line, offsets given in both orders")
    line = {-10e-12: 0.6e-15 - 1.4e-15, 0.0: 0.6e-15, 10e-12: 0.6e-15 + 1.4e-15}
    zero = pump.static_offset(None, 6, 0, 0.5, [10e-12, -10e-12], dict(line))
    assert zero == pytest.approx(-0.6e-15 / 1.4e-15 * 10e-12)
    flipped = {offset: -charge + 1.2e-15 for offset, charge in line.items()}
    with pytest.raises(SimulationError):
        pump.static_offset(None, 6, 0, 0.5, [-10e-12, 10e-12], flipped)


def test_requested_offsets(monkeypatch):
    print("offset sweep delays from the environment")
    monkeypatch.delenv("PUMP_OFFSETS_PS", raising=False)
    assert pump.requested_offsets() == []
    monkeypatch.setenv("PUMP_OFFSETS_PS", "-10 10")
    assert pump.requested_offsets() == pytest.approx([-10e-12, 10e-12])
    monkeypatch.setenv("PUMP_OFFSETS_PS", "-5,0,5")
    assert pump.requested_offsets() == pytest.approx([-5e-12, 0, 5e-12])
    for garbled in ("10", "ten 20", "nan 5"):
        monkeypatch.setenv("PUMP_OFFSETS_PS", garbled)
        with pytest.raises(SimulationError):
            pump.requested_offsets()


@pytest.fixture
def bare_corner(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return SimpleNamespace(name="test", header=header, netlist=netlist, folder=tmp_path)


def test_control_run_reads_printed_values(bare_corner):
    print("a divider deck whose printed values come back by name")
    body = "v1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k"
    control = "op\nlet half = v(b)\necho \"tap_v = $&half\""
    values = pump.control_run(bare_corner, "divider", body, control, ["tap_v"])
    assert values["tap_v"] == pytest.approx(0.9)


def test_control_run_fails_on_a_missing_value(bare_corner):
    print("a value that the deck never printed")
    with pytest.raises(SimulationError, match="printed no"):
        pump.control_run(bare_corner, "divider", "v1 a 0 1\nr1 a 0 1k", "op", ["tap_v"])


@pytest.mark.parametrize("body", ["v1 a 0 1\nr1 a", "v1 a 0 1\nx1 a 0 nosuchcell"])
def test_control_run_fails_on_a_simulator_error(bare_corner, body):
    print("a deck that ngspice can't read")
    with pytest.raises(SimulationError):
        pump.control_run(bare_corner, "broken", body, "op\necho \"tap_v = 1\"", ["tap_v"])
