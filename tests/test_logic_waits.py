"""Tests of the logic's DAC waits against the DAC model of its bench"""

import math
import re
from pathlib import Path

from tb.analog import DAC_TAU

SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "txclk_cal.sv"
CYCLE = 8e-9
WINDOW = 400e-9
SWITCH = 8
# The plan's narrowest lock range of the ILFD
LOCK_RANGE = 0.045


def rtl_waits():
    """The wait in clk_ctrl cycles for each fine step, as the sequencer's table gives it."""
    text = SEQUENCER.read_text()
    rows = re.findall(r"5'd(\d+): settle_time = (?:8'd(\d+)|SETTLE_SWITCH);", text)
    return {int(step): SWITCH if cycles == "" else int(cycles) for step, cycles in rows}


def residual(step, cycles, window=WINDOW):
    """The DAC's error in codes, averaged over the window after a wait of cycles, for a step of step codes."""
    start = step * math.exp(-cycles * CYCLE / DAC_TAU)
    return start * DAC_TAU / window * (1 - math.exp(-window / DAC_TAU))


def test_every_step_has_a_wait():
    assert sorted(rtl_waits()) == list(range(32))


def test_waits_leave_a_quarter_code():
    # The trim search counts in half counts, about half a code, so the DAC's error stays within half of that
    for step, cycles in rtl_waits().items():
        assert residual(step, cycles) <= 0.25, f"step {step}: {residual(step, cycles):.3f} codes after {cycles} cycles"


def test_waits_are_no_longer_than_needed():
    for step, cycles in rtl_waits().items():
        if cycles > SWITCH:
            assert residual(step, cycles - 1) > 0.25, f"step {step}: {cycles - 1} cycles would do"


def test_waits_rise_with_the_step():
    waits = rtl_waits()
    assert all(waits[step + 1] >= waits[step] for step in range(31))


def rtl_constant(name):
    match = re.search(rf"localparam logic \[\d+:0\] {name} = \d+'d(\d+);", SEQUENCER.read_text())
    assert match, f"{name} is not in the sequencer"
    return int(match.group(1))


def band_window():
    return rtl_constant("WINDOW_BAND") * CYCLE


def test_band_waits_leave_a_quarter_code():
    # Band windows are shorter than the trim search's, so they wait SETTLE_BAND cycles more
    extra = rtl_constant("SETTLE_BAND")
    for step, cycles in rtl_waits().items():
        error = residual(step, cycles + extra, band_window())
        assert error <= 0.25, f"step {step}: {error:.3f} codes after {cycles + extra} cycles"


def test_lock_test_wait_moves_a_free_ring():
    # A ring at the nearest second code moves by more than two counts, so the test cannot read it as locked
    move = rtl_constant("LOCK_MOVE")
    cycles = rtl_constant("LOCK_TEST_SETTLE")
    moved = move * (1 - residual(1, cycles, band_window()))
    assert moved > rtl_constant("RING_NEAR") + 1, f"a free ring moves {moved:.2f} counts"


def test_early_band_margin_covers_its_error():
    # 2.5 times the edges of the first 10 of 25 cycles lies within 3.5 counts of the whole window's count
    length = rtl_constant("WINDOW_BAND")
    assert length - rtl_constant("EARLY_LEFT") + 1 == 10 and length == 25
    assert rtl_constant("EARLY_MARGIN") > 3.5


def test_side_walk_steps_cover_a_narrow_lock_range():
    # With the ring's slope up to 30% off, a step of the walk still moves a free ring by more than two counts, and
    # two steps stay within the range in which two pairs of neighbouring codes hold a VCO in a 4.5% lock range
    step = rtl_constant("SIDE_MOVE_HALVES") / 2 / 100
    assert step * 0.7 * 100 > rtl_constant("RING_NEAR") + 1
    assert 1 - (1 - step * 1.3) ** 2 <= 2 * LOCK_RANGE / (1 + LOCK_RANGE)
