"""Tests of the feedback path's noise arithmetic and decks"""

import numpy as np
import pytest

from benches.edge_noise import held_copy, leaf_devices, overlap_of, touching
from benches.noise import ring_areas
from benches.sim import SimulationError
from model.jitter import crossing_timing, locked_phase_noise

CELLS = """
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
.ends inv
.subckt pair y a vdd vss
xfirst mid a vdd vss inv
xsecond y mid vdd vss inv
cw mid vss {2f*wire}
.ends pair
"""


def test_leaf_devices_keep_models_and_sizes():
    print("two inverters in a pair, flattened with their sizes and ngspice's node names")
    devices = leaf_devices(CELLS, ["xbuf out in vdd 0 pair"])
    names = [path for path, _, _ in devices]
    assert names == ["xbuf.xfirst.xn", "xbuf.xfirst.xp", "xbuf.xsecond.xn", "xbuf.xsecond.xp", "xbuf.cw"]
    path, nodes, tail = devices[1]
    assert nodes == ["xbuf.mid", "in", "vdd", "vdd"]
    assert tail == ["sg13_lv_pmos", "w=0.84u", "l=0.13u"]
    assert devices[4][1:] == (["xbuf.mid", "0"], ["{2f*wire}"])


def test_leaf_devices_refuse_a_wrong_port_count():
    print("an instance with a missing port is refused")
    with pytest.raises(SimulationError):
        leaf_devices(CELLS, ["xbuf out in vdd pair"])


def test_held_copy_holds_every_other_node():
    print("the first inverter's output sensed, its other nodes held, a floating node held at DC only")
    devices = leaf_devices(CELLS, ["xbuf out in vdd 0 pair"])
    volts = {"xbuf.mid": 0.6, "in": 0.55, "vdd": 1.2, "out": 0.3}
    lines, outputs = held_copy("k0", devices, volts, ("xbuf.mid",))
    assert outputs == {"xbuf.mid": "k0_0"}
    assert "vh_k0_0 k0_0_hold 0 dc 0.60000 ac 0" in lines
    assert "vs_k0_0 k0_0_hold k0_xbuf_mid 0" in lines
    assert any(line.startswith("xk0_") and "k0_xbuf_mid k0_in k0_vdd k0_vdd sg13_lv_pmos" in line for line in lines)
    assert any(line.startswith("ck0_") and line.endswith("k0_xbuf_mid 0 {2f*wire}") for line in lines)
    held = [line for line in lines if line.startswith("vn_k0_")]
    assert sorted(line.split()[1] for line in held) == ["k0_in", "k0_out", "k0_vdd"]
    floating, _ = held_copy("k1", devices, volts, ("out",), floating=("xbuf.mid",))
    assert "lf_k1_3 k1_xbuf_mid_dc k1_xbuf_mid 1e+06" in floating or any(
        line.startswith("lf_k1_") and line.endswith("k1_xbuf_mid 1e+06") for line in floating)
    with pytest.raises(SimulationError):
        held_copy("k2", devices, {"xbuf.mid": 0.6}, ("xbuf.mid",))


def test_touching_picks_devices_on_a_node():
    devices = leaf_devices(CELLS, ["xbuf out in vdd 0 pair"])
    assert [path for path, _, _ in touching(devices, ["out"])] == ["xbuf.xsecond.xn", "xbuf.xsecond.xp"]


def test_crossing_timing_of_an_rc_node():
    print("a 10 fF node with 10 uS and white noise: kT/C-like voltage over the slope, or the window's share")
    frequencies = np.geomspace(1e3, 1e11, 81)
    density = np.full_like(frequencies, 1e-24)
    admittance = 10e-6 + 2j * np.pi * frequencies * 10e-15
    variance, slow = crossing_timing(frequencies, density, admittance, 1e10, 1e-9)
    assert variance == pytest.approx(1e-24 / (4 * 10e-6 * 10e-15) / 1e20, rel=1e-3)
    assert np.allclose(slow, 0.0)
    short, _ = crossing_timing(frequencies, density, admittance, 1e10, 10e-12)
    assert short == pytest.approx(1e-24 * 10e-12 / (2 * 1e-28) / 1e20, rel=1e-3)


def test_crossing_timing_moves_slow_noise_by_the_window():
    print("flicker above the white level reaches the edge through the window over the capacitance")
    frequencies = np.geomspace(1e3, 1e11, 81)
    density = 1e-24 * (1 + 1e7 / frequencies)
    admittance = 1e-6 + 2j * np.pi * frequencies * 10e-15
    _, slow = crossing_timing(frequencies, density, admittance, 1e10, 20e-12)
    index = np.argmin(abs(frequencies - 1e5))
    excess = density[index] - float(np.exp(np.interp(np.log(2e9), np.log(frequencies), np.log(density))))
    assert slow[index] == pytest.approx((20e-12 / 10e-15) ** 2 * excess / 1e20, rel=1e-3)


def test_overlap_of_two_pulses():
    print("up from 1.00 to 1.40 ns and dn from 1.05 to 1.42 ns overlap for 350 ps")
    time = np.linspace(0, 3e-9, 3001)
    up = np.where((time > 1.0e-9) & (time < 1.4e-9), 1.2, 0.0)
    down = np.where((time > 1.05e-9) & (time < 1.42e-9), 1.2, 0.0)
    overlap = overlap_of(time, up, down, 0.6, 0.5e-9)
    assert overlap.both == pytest.approx(350e-12, abs=3e-12)
    assert overlap.up_only == pytest.approx(50e-12, abs=3e-12)
    assert overlap.down_only == pytest.approx(20e-12, abs=3e-12)
    with pytest.raises(SimulationError):
        overlap_of(time, up, down, 0.6, 2e-9)


def test_ring_areas_recover_the_phase_area():
    print("kicks whose delay relaxes over 0.15 ns: the summed shifts give back each area within 10%")
    period = 0.25e-9
    tank = np.arange(0.0, 30e-9, period / 3)
    kicks = 3e-9 + period * (6 * np.arange(8) + np.arange(8) / 8)
    truth = 1e-15 * (1 + 0.5 * np.cos(2 * np.pi * np.arange(8) / 8))
    tau = 0.15e-9
    edges = np.arange(0.0, 20e-9, period) + 7e-12
    shifts = np.zeros_like(edges)
    for kick, area in zip(kicks, truth):
        after = edges > kick
        # delay d(t) = a exp(-t/tau) with -2 pi / period * integral of d = area
        amplitude = -area * period / (2 * np.pi * tau)
        shifts[after] += amplitude * np.exp(-(edges[after] - kick) / tau)
    areas, positions = ring_areas(edges + shifts, tank, kicks, edges, period)
    assert np.allclose(areas, truth, rtol=0.1)
    assert np.allclose(positions, (np.arange(8) / 8 + (3e-9 - 7e-12) / period) % 1.0, atol=0.02)


def test_locked_phase_noise_is_flat_in_band():
    print("a constant area and white noise give A^2 S at every offset")
    offsets = np.array([1e5, 1e8])
    area = np.full(12, 1e-3)
    low = np.full((12, 2), 1e-22)
    result = locked_phase_noise(area, low, np.full(12, 1e-22), offsets)
    assert np.allclose(result, 1e-6 * 1e-22)


def test_ring_areas_ignore_a_slow_drift():
    print("a tank whose period drifts and a ring delay that creeps 0.3 ps over 20 ns give no area without kicks")
    period = 0.25e-9
    count = np.arange(0, 240)
    tank = count * period / 3 * (1 + 1e-4 * count / 240)
    kicks = 3e-9 + period * (5 * np.arange(8) + np.arange(8) / 8)
    edges = tank[::3] + 7e-12 + 0.3e-12 * tank[::3] / 20e-9
    areas, _ = ring_areas(edges, tank, kicks, edges, period)
    assert np.all(np.abs(areas) < 2 * np.pi * 3 * 0.01e-12)
