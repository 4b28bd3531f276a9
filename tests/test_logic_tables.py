"""Tests of the logic's analog tables and their generator"""

import shutil

import numpy as np
import pytest

from tb.analog import Tables
from tb.tables import (CELLS, CORNERS, LAYOUT_FILES, POINTS, TABLES, TARGETS, VMID, Table, TableError, band_probes, digest, fit_ring,
                       fit_vco, install, measure, read_digest, released_bands, ring_points, write)


def ring_model(code):
    """A made-up ring: period in ns from each coarse bit and the fine code to second order."""
    fine = code & 31
    return 1 / (0.25 + 0.04 * (1 - ((code >> 5) & 1)) + 0.09 * (1 - ((code >> 6) & 1)) - 0.003 * fine
                + 0.00002 * fine ** 2) * 1e9


def vco_model(band, volts):
    """A made-up VCO: 1/f^2 from fixed, band and varactor capacitance, 13.0 GHz in band 0 at vmid."""
    volts = VMID if volts is None else volts
    square = 1 / 13.0e9 ** 2 * (1 + 0.028 * band + 0.045 * np.tanh((VMID - volts) * 4))
    return 1 / np.sqrt(square)


class Counter:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, *arguments):
        self.calls.append(arguments)
        return self.function(*arguments)


def made_up_table():
    ring = Counter(ring_model)
    vco = Counter(lambda band, trim, volts: vco_model(band, volts))
    return measure("tt", ring, vco), ring, vco


def test_fit_recovers_a_period_model():
    print("fitting the made-up ring from the codes that the generator runs")
    ring, _ = ring_points(ring_model)
    fitted, residual = fit_ring(ring)
    assert residual < 1e-4
    truth = np.array([ring_model(code) for code in range(128)])
    assert np.max(np.abs(fitted / truth - 1)) < 1e-4


def test_ring_runs_the_code_nearest_each_target():
    print("running the made-up ring")
    counter = Counter(ring_model)
    ring, trim = ring_points(counter)
    assert len(counter.calls) == len(set(counter.calls)) <= 10
    truth = np.array([ring_model(code) for code in range(128)])
    for target in TARGETS:
        assert int(np.argmin(np.abs(truth - target / 3))) in ring
    assert trim == int(np.argmin(np.abs(truth - 4.0e9)))


def test_fit_is_held_to_the_run_codes():
    print("fitting a ring whose fine slope the five terms miss")
    counter = Counter(lambda code: ring_model(code) * (1 + 0.01 * (code & 31) / 31 * ((code >> 5) - 1.5)))
    ring, _ = ring_points(counter)
    held, residual = fit_ring(ring)
    assert residual > 1e-3
    for code, hertz in ring.items():
        assert held[code] == pytest.approx(hertz, rel=1e-12)
    for step in range(4):
        assert np.all(np.diff(held[step * 32:step * 32 + 32]) > 0)


def test_too_few_ring_codes_are_an_error():
    with pytest.raises(TableError):
        fit_ring({code: ring_model(code) for code in (0, 32, 64, 96, 127)})


def test_vco_fit_recovers_the_capacitance_model():
    print("fitting the made-up VCO")
    points = {(band, volts): vco_model(band, volts) for band in (0, 3, 5, 8, 12) for volts in (VMID,)}
    points |= {(5, volts): vco_model(5, volts) for volts in POINTS}
    fitted, residual = fit_vco(points)
    assert residual < 1e-9
    for band in range(16):
        for volts in POINTS:
            assert fitted[(band, volts)] == pytest.approx(vco_model(band, volts), rel=1e-9)


def test_vco_points_that_leave_a_band_bit_open_are_an_error():
    points = {(band, VMID): vco_model(band, VMID) for band in (0, 1, 2, 3)}
    points |= {(1, volts): vco_model(1, volts) for volts in POINTS}
    with pytest.raises(TableError):
        fit_vco(points)


def test_band_search_is_followed_both_ways_near_the_target():
    print("following the band search on the made-up VCO")
    for target in TARGETS:
        probed, ends = band_probes(lambda band: vco_model(band, None), target)
        assert 8 in probed
        # The band that the exact search ends in is among the ends
        found = 0
        for bit in reversed(range(4)):
            if vco_model(found | (1 << bit), None) > target:
                found |= 1 << bit
        assert found in ends
    # A band exactly on target goes either way
    probed, ends = band_probes(lambda band: vco_model(band, None), vco_model(6, None))
    assert {6, 5} <= ends or {6, 7} <= ends


def test_vwin_steps_are_released():
    # In the made-up VCO the bands are 1.3 to 1.8% apart, so a target at 0.32 V in band 6 steps to band 7
    curve = {volts: vco_model(6, volts) for volts in POINTS}
    target = float(np.interp(0.32, POINTS, [curve[volts] for volts in POINTS]))
    runs = []
    released = released_bands(lambda band: {volts: vco_model(band, volts) for volts in POINTS}, {6}, target,
                              lambda band, volts: runs.append((band, volts)))
    assert {6, 7} <= released
    assert (6, 0.30) in runs


def test_generator_runs_only_what_the_searches_reach():
    table, ring, vco = made_up_table()
    print(f"{len(ring.calls)} ring runs, {len(vco.calls)} VCO runs; released {table.released}, probed {table.probed}")
    assert len(vco.calls) == len(set(vco.calls)) <= 18
    for band in range(16):
        volts = {call[2] for call in vco.calls if call[0] == band}
        if band in table.probed:
            assert None in volts
        if band in table.released:
            assert volts & {0.30, 0.85}
        if band not in table.probed and band not in table.released:
            assert not volts or (band in (0, 15) and volts == {None})


def test_written_table_reads_back(tmp_path):
    table, _, _ = made_up_table()
    write(table, tmp_path / "tt.csv", "a made-up run")
    lines = (tmp_path / "tt.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by tb/tables.py from a made-up run")
    assert any(line.startswith("# ring run at") for line in lines)
    assert sum(line.startswith("ring_ghz,") for line in lines) == 128
    assert sum(line.startswith("vco_ghz,") for line in lines) == 48
    read = Tables.read("tt", tmp_path)
    assert read.ring[64] == pytest.approx(table.ring_fitted[64], rel=1e-5)
    for (band, volts), hertz in table.vco.items():
        assert dict(read.vco[band])[volts] == pytest.approx(hertz, rel=1e-5)
    assert (read.lock_low, read.lock_high) == (0.9, 1.1)
    found, names = read_digest(tmp_path / "tt.csv")
    assert found == digest()
    assert names == [f"blocks/{cell}.sp" for cell in sorted(CELLS)] + list(LAYOUT_FILES)


def copy_blocks(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(TABLES.parent.parent / "blocks", root / "blocks")
    for name in LAYOUT_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(TABLES.parent.parent / name, root / name)
    return root


def test_digest_follows_the_simulated_blocks_alone(tmp_path):
    root = copy_blocks(tmp_path)
    before = digest(root)
    (root / "blocks" / "cpump.sp").write_text((root / "blocks" / "cpump.sp").read_text() + "* changed\n")
    assert digest(root) == before
    (root / "blocks" / "ilfd.sp").write_text((root / "blocks" / "ilfd.sp").read_text() + "* changed\n")
    assert digest(root) != before
    changed = digest(root)
    (root / "layout" / "ilfd.py").write_text((root / "layout" / "ilfd.py").read_text() + "# changed\n")
    assert digest(root) != changed


def test_install_refuses_tables_of_other_blocks(tmp_path):
    root = copy_blocks(tmp_path)
    table, _, _ = made_up_table()
    run = tmp_path / "run"
    for corner in CORNERS:
        table.corner = corner
        write(table, run / "spec" / "locktime" / corner / "tables" / f"{corner}.csv", "a made-up run", root)
    (tmp_path / "out").mkdir()
    install(run, tmp_path / "out", root)
    assert read_digest(tmp_path / "out" / "tt.csv")[0] == digest(root)
    (root / "blocks" / "vco.sp").write_text((root / "blocks" / "vco.sp").read_text() + "* changed\n")
    with pytest.raises(TableError):
        install(run, tmp_path / "out", root)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_come_from_these_blocks(corner):
    print(f"checking tb/tables/{corner}.csv against blocks/ and the ILFD's layout files")
    found, names = read_digest(TABLES / f"{corner}.csv")
    assert names == [f"blocks/{cell}.sp" for cell in sorted(CELLS)] + list(LAYOUT_FILES)
    assert found == digest(), f"tb/tables/{corner}.csv came from other blocks or layout: rerun make tables"
