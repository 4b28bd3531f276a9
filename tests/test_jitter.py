"""Tests of the jitter estimate's loop and integrals"""

import math

import numpy as np
import pytest

from model.jitter import (crossing_timing, edge_noise_density, edge_phase_density, locked_phase_noise,
                          locked_timing_density, output_phase_noise, pump_density, random_jitter, supply_jitter,
                          vco_phase_noise)
from model.loop import LoopParameters, closed_loop, jitter_rms, output_phase, supply_jitter_peak

LOOP = LoopParameters(icp=140e-6, kvco=585e6)
OFFSETS = np.array([1e5, 1e6])
WHITE = 1e-22


def white(count=12):
    return np.full((count, len(OFFSETS)), WHITE), np.full(count, WHITE)


def flat(level=WHITE):
    return np.full(len(OFFSETS), level), level


def test_vco_groups_take_their_own_sensitivity():
    print("a flat ISF of 2e12 rad/C on each tank node and 0.5e12 on the tail node, white noise everywhere")
    sources = vco_phase_noise(np.array([2e12]), np.array([0.5e12]), pair={"p": white(), "n": white()},
                              varactors={"p": white(), "n": white()}, varactor_bias=np.zeros(len(OFFSETS)),
                              switches=flat(), coil={"p": flat(), "n": flat()}, tail_line=flat(), kvco=585e6,
                              offsets=OFFSETS)
    integrator = (2 * np.pi * OFFSETS) ** 2
    assert list(sources) == ["VCO pair", "VCO varactors", "VCO band switches", "VCO coil loss",
                             "VCO tail and bias line"]
    assert np.allclose(sources["VCO pair"], 2 * 1.5e12 ** 2 * WHITE / integrator)
    assert np.allclose(sources["VCO varactors"], 2 * 2e12 ** 2 * WHITE / integrator)
    assert np.allclose(sources["VCO band switches"], 0.0)
    assert np.allclose(sources["VCO coil loss"], 2 * 2e12 ** 2 * WHITE / integrator)
    assert np.allclose(sources["VCO tail and bias line"], 0.5e12 ** 2 * WHITE / integrator)


def test_varactor_bias_moves_the_frequency():
    print("10 nV/rtHz on the varactor gates at 585 MHz/V")
    sources = vco_phase_noise(np.array([0.0]), np.array([0.0]), pair={"p": white(), "n": white()},
                              varactors={"p": white(), "n": white()}, varactor_bias=np.full(len(OFFSETS), 1e-16),
                              switches=flat(), coil={"p": flat(), "n": flat()}, tail_line=flat(), kvco=585e6,
                              offsets=OFFSETS)
    assert np.allclose(sources["VCO varactors"], 585e6 ** 2 * 1e-16 / OFFSETS ** 2)


def test_locked_ring_timing_counts_every_node():
    print("six alike nodes of a 4 GHz ring with a flat area of 1e-3 rad/A")
    low, carrier = white()
    timing = locked_timing_density(np.array([1e-3]), low, carrier, OFFSETS, 0.25e-9, 6)
    assert np.allclose(timing, 6 * locked_phase_noise(np.full(12, 1e-3), low, carrier, OFFSETS)
                       / (2 * np.pi / 0.25e-9) ** 2)
    assert np.allclose(timing, 6 * 1e-6 * WHITE * (0.25e-9 / (2 * np.pi)) ** 2)


def test_edge_phase_adds_slow_timing_noise():
    print("white timing noise of 300 fs an edge plus a slow density of 1e-30 s^2/Hz at 500 MHz")
    slow = np.array([1e-30, 0.0])
    assert np.allclose(edge_phase_density(0.09e-24, slow, 500e6),
                       edge_noise_density(0.3e-12, 500e6) + (2 * np.pi * 500e6) ** 2 * slow)


def test_crossing_timing_refuses_a_node_without_capacitance():
    print("a node whose admittance falls at 2 GHz is refused")
    frequencies = np.geomspace(1e3, 1e11, 81)
    with pytest.raises(ValueError):
        crossing_timing(frequencies, np.full_like(frequencies, 1e-24), 1e-6 - 2j * np.pi * frequencies * 1e-15,
                        1e10, 20e-12)


def test_pump_weighted_by_the_states_of_a_cycle():
    print("both sources on for 400 ps of the 2 ns cycle, off for the rest")
    assert pump_density(400e-12, 0.0, 0.0, 4e-24, 0.0, 0.0, 1e-24, 500e6) == pytest.approx(1.6e-24)
    assert pump_density(100e-12, 50e-12, 20e-12, 3e-24, 3e-24, 3e-24, 3e-24, 500e6) == pytest.approx(3e-24)


def test_random_jitter_follows_jitter_rms_and_adds_the_buffer():
    print("a VCO and a pump source through the loop, a flat buffer density after it")
    grid = np.geomspace(1e3, 1e9, 2401)
    densities = {"vco": (1e-8 * (1e6 / grid) ** 2, "vco"), "pump": (1e-22, "pump")}
    looped, parts = random_jitter(LOOP, densities, grid)
    expected, _ = jitter_rms(LOOP, {"vco": (lambda f: 1e-8 * (1e6 / f) ** 2, "vco"),
                                    "pump": (lambda f: np.full_like(f, 1e-22), "pump")}, 10e3, 100e6)
    assert looped == pytest.approx(expected, rel=1e-4)
    total, parts = random_jitter(LOOP, densities, grid, {"output buffer": np.full(grid.shape, 1e-16)})
    buffer = math.sqrt(1e-16 * (100e6 - 10e3)) / (2 * np.pi * 12e9)
    assert parts["output buffer"] == pytest.approx(buffer, rel=1e-6)
    assert total == pytest.approx(math.hypot(looped, buffer))


def test_output_phase_noise_by_shaping():
    print("the plotted phase noise takes each source's shaping")
    grid = np.geomspace(1e3, 1e9, 2401)
    phase = output_phase_noise(LOOP, {"ref": (1e-14, "ref"), "vco": (1e-10, "vco")}, grid, OFFSETS)
    assert np.allclose(phase["ref"], 1e-14 * np.abs(closed_loop(LOOP, OFFSETS)) ** 2)
    assert np.allclose(phase["vco"], output_phase(LOOP, 1e-10, "vco", OFFSETS))
    with pytest.raises(ValueError):
        output_phase(LOOP, 1e-10, "divider", OFFSETS)


def test_supply_jitter_adds_its_shares_as_peaks():
    print("1.5 mV of ripple on the rail, -10 MHz/V of pushing, buffer and ILFD delays")
    total, parts = supply_jitter(LOOP, 10e6, 1.5e-3, -10e6, {"buffer": 1.3e-12, "ilfd": -2.1e-11})
    assert parts["VCO"] == supply_jitter_peak(LOOP, 10e6, 15e3)
    assert parts["buffer"] == pytest.approx(1.95e-15)
    assert parts["ILFD"] == pytest.approx(2.1e-11 * 1.5e-3 * abs(closed_loop(LOOP, 10e6)) / 24)
    assert total == pytest.approx(sum(parts.values()))
