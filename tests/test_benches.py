"""Tests of the calibration rules and stimulus of the loop benches"""

import math

import pytest

from benches.calibrate import pump_code, successive_approximation
from benches.sim import Codes, SimulationError, reference, running_load, top
from model.pump_table import read_table


def linear(slope, offset):
    return lambda code: offset + slope * code


@pytest.mark.parametrize("rising", [True, False])
def test_search_finds_the_nearest_code(rising):
    print("trim search on a straight line, rising and falling")
    target = 4.0e9
    measure = linear(10e6, 3.0e9) if rising else linear(-10e6, 5.0e9)
    code, hertz = successive_approximation(measure, 7, target, rising)
    assert code == 100
    assert hertz == pytest.approx(target)


def test_search_takes_the_nearer_of_the_last_two():
    print("target between two codes, nearer to the upper one")
    measure = linear(10e6, 3.0e9)
    code, _ = successive_approximation(measure, 7, 3.0e9 + 10e6 * 40.7, True)
    assert code == 41
    code, _ = successive_approximation(measure, 7, 3.0e9 + 10e6 * 40.3, True)
    assert code == 40


def test_search_ends_on_an_end_code_out_of_range():
    print("target above the whole range")
    code, _ = successive_approximation(linear(10e6, 3.0e9), 7, 9e9, True)
    assert code == 127
    code, _ = successive_approximation(linear(10e6, 3.0e9), 7, 1e9, True)
    assert code == 0


def test_search_counts_its_probes():
    print("seven probes and the closing comparison, no more")
    calls = []
    successive_approximation(lambda code: calls.append(code) or 3.0e9 + 10e6 * code, 7, 4.0e9 + 3e6, True)
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)


def test_pump_code_is_the_table_code_for_the_band():
    print("the benches' pump code comes from the band through the generated table")
    table = read_table()
    assert [pump_code(band) for band in range(16)] == table
    with pytest.raises(ValueError):
        pump_code(16)


def test_top_ties_codes_to_the_rails():
    print("band 5, trim 69, icp 3 on the control pins")
    line = top(Codes(band=5, trim=69, icp=3), vco_en=1, preset=0).split()
    assert line[0] == "xtop" and line[-1] == "txclk"
    pins = line[1:-1]
    assert pins[6:10] == ["vdd", "0", "vdd", "0"]
    assert pins[10:12] == ["0", "vdd"]
    assert pins[12:17] == ["vdd", "0", "vdd", "0", "0"]
    assert pins[17:20] == ["vdd", "vdd", "0"]
    assert pins[20:22] == ["vdd", "0"]


def test_reference_edges_cross_mid_rail_at_the_given_times():
    print("a PWL reference whose 50% points fall on the edges")
    edges = [1e-9, 3e-9, 5e-9]
    text = reference(edges, 1.2, 8e-9).split("\n")[0]
    numbers = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    rises = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.2]
    assert rises == pytest.approx(edges, abs=1e-15)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_reference_drops_edges_out_of_order_or_past_the_end():
    print("edges out of order or too late are left out")
    text = reference([3e-9, 1e-9, 7.9e-9], 1.2, 8e-9)
    numbers = text.split("\n")[0]
    assert numbers.count(" 1.2") == 2


def test_running_load_is_gone_after_the_start():
    print("operating-point load of 0.65 mA, released between 0.5 and 1.5 ns")
    line = running_load("xtop.vdd18", 0.65e-3).split("\n")[-1]
    words = line.split()
    assert words[:3] == ["iopload", "xtop.vdd18", "0"]
    numbers = [float(word) for word in line[line.index("(") + 1:line.index(")")].replace("n", "e-9").split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, pytest.approx(0.65e-3))
    assert points[-1] == (pytest.approx(1.5e-9), 0.0)


def test_reference_keeps_an_early_extra_edge_and_every_later_one():
    print("an extra edge 1.2 ns before the grid shortens its own pulse and drops nothing")
    edges = [0.3e-9, 1.5e-9, 3.5e-9, 5.5e-9]
    text = reference(edges, 1.2, 8e-9).split("\n")[0]
    numbers = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    rises = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1.2]
    falls = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 1.2 and v1 == 0]
    assert rises == pytest.approx(edges, abs=1e-15)
    assert falls[0] - rises[0] == pytest.approx(0.6e-9, abs=1e-15)
    assert falls[1] - rises[1] == pytest.approx(1.0e-9, abs=1e-15)


def test_reference_refuses_a_first_edge_before_the_start():
    print("a first edge 20 ps after the start can't be drawn with a 60 ps rise, so the bench stops")
    with pytest.raises(SimulationError):
        reference([20e-12, 2e-9], 1.2, 8e-9)
