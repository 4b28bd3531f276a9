"""Tests of the loop bench's deck"""

import re

import pytest

from benches.calibrate import RunningState
from benches.loop import loop_deck, start_load
from benches.sim import Codes, reference

# Supplies and reference are the macro's inputs; every other source may act only at the start
INPUTS = {"vvin", "vvdd", "vrefsource"}
START = 1e-9


class Corner:
    name = "tt"
    vdd = 1.2
    vin = 2.5


def deck():
    state = RunningState(voltages={"xvco.tail": 0.31, "xilfd.t1": 27.0}, load=0.9e-3)
    codes = Codes(band=6, trim=69, icp=0, vtune=0.508, kvco=480e6)
    return loop_deck(Corner, codes, state, reference([1.2e-9, 3.2e-9, 5.2e-9], 1.2, 8e-9))


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(word):
    value, suffix = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", word.lower()).groups()
    return float(value) * SCALE[suffix]


def source_end(line):
    """Last time (s) at which a pulse or pwl source is not at zero."""
    text = line[line.index("(") + 1:line.rindex(")")]
    numbers = [spice_number(word) for word in text.split()]
    if line.split()[3].lower().startswith("pulse"):
        _, _, delay, rise, fall, width, *_ = numbers
        return delay + rise + width + fall
    points = list(zip(numbers[::2], numbers[1::2]))
    return max(time for time, value in points if value != 0) if points[-1][1] == 0 else float("inf")


def test_only_inputs_drive_the_loop_after_its_first_nanosecond():
    print("every ideal source of the loop deck other than the inputs is gone within 1 ns")
    sources = [line for line in deck().split("\n") if re.match(r"(?i)[vibefgh]\w*\s", line)]
    assert {line.split()[0] for line in sources} >= INPUTS
    for line in sources:
        name = line.split()[0].lower()
        if name in INPUTS:
            continue
        assert name[0] == "i", f"{name} is a {name[0]} source on the loop's nodes"
        assert source_end(line) <= START, f"{name} still drives at {source_end(line):.3g} s"


def test_start_load_is_gone_within_the_first_nanosecond():
    print("operating-point load of 0.65 mA, released by 1 ns")
    line = start_load("xtop.vdd18", 0.65e-3).split("\n")[-1]
    assert line.split()[:3] == ["iopload", "xtop.vdd18", "0"]
    assert source_end(line) == pytest.approx(0.5e-9)
    assert line.rstrip(")").split()[-2:] == ["1n", "0"]
