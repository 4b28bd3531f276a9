#!/usr/bin/env python3
"""Analog tables of the logic's model"""

import argparse
import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Blocks of the oscillator deck (benches/calibrate.py) that every ring and VCO run simulates
CELLS = ("bias", "ldo", "vco", "tankcoil", "outbuf", "ilfd", "div2", "lpf")
# The runs simulate the drawn ILFD's extraction, which these files make from the layout (make extraction)
LAYOUT_FILES = ("layout/devices.py", "layout/ilfd.py", "layout/merge.py", "signoff/ilfd.toml")

TARGETS = (11.75e9, 12.0e9, 12.25e9)
N = 24
VMID = 0.575
POINTS = (0.30, VMID, 0.85)
VWIN = (0.38, 0.77)
COARSE_ANCHORS = (0, 32, 64, 96, 127)

# A band probe keeps its bit when a 400 ns count of the VCO exceeds 100, or after a lock test when its two counts sum
# to more than 200. Each count lies within one of the VCO's, so the bit can be kept from 0.5% below the target and
# dropped up to 1% above it. Both ways are followed over that span and 0.2% more.
BAND_KEEP = -0.007
BAND_DROP = 0.012

# vwin's thresholds against the lock point in a band: both outcomes are followed within 10 mV
VWIN_MARGIN = 0.01

# The ilfd bench's lock search stops 10% either side of three times the ring and reaches that at every corner, so
# the tables take that bound as the lock range
LOCK_RANGE = (0.90, 1.10)

DIGEST_LINE = re.compile(r"^# netlist digest sha256 ([0-9a-f]{64}) of (.+)$")


class TableError(Exception):
    pass


def digest_files(cells=CELLS):
    """The files that the table's runs simulate or extract from, as the digest names them."""
    return [f"blocks/{cell}.sp" for cell in sorted(cells)] + list(LAYOUT_FILES)


def digest(root=ROOT, cells=CELLS):
    """sha256 over the block files that the table's runs simulate and the files that make the ILFD's extraction,
    each as its name and contents."""
    hasher = hashlib.sha256()
    for name in digest_files(cells):
        path = root / name
        if not path.is_file():
            raise TableError(f"{path} is missing")
        hasher.update(f"{name}\n".encode())
        hasher.update(path.read_bytes())
    return hasher.hexdigest()


def read_digest(path):
    """The digest and block files that a table's header names."""
    for line in Path(path).read_text().splitlines():
        match = DIGEST_LINE.match(line)
        if match:
            return match[1], [name.strip() for name in match[2].split(",")]
    raise TableError(f"{path} carries no netlist digest")


# Ring

def ring_basis(codes):
    """Terms of 1/f: constant, each coarse bit's capacitance (switched in at 0) and the fine code to second order."""
    codes = np.asarray(codes)
    coarse0 = (codes >> 5) & 1
    coarse1 = (codes >> 6) & 1
    fine = codes & 31
    return np.column_stack([np.ones(codes.shape), 1 - coarse0, 1 - coarse1, fine, fine ** 2]).astype(float)


def fit_ring(ring):
    """Ring frequency at all 128 codes from a fit of the period to the run codes, held to them, and the fit's worst
    residual before it is held."""
    codes = sorted(ring)
    if len(codes) < 6:
        raise TableError(f"only {len(codes)} ring points, too few for the five-term fit")
    basis = ring_basis(codes)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise TableError(f"the ring codes {codes} do not fix all five terms")
    periods = np.array([1 / ring[code] for code in codes])
    terms, *_ = np.linalg.lstsq(basis, periods, rcond=None)
    fitted = 1 / (ring_basis(np.arange(128)) @ terms)
    residual = max(abs(fitted[code] / ring[code] - 1) for code in codes)
    return hold_to_runs(fitted, ring), residual


def hold_to_runs(fitted, ring):
    """The fit held to the run value at each run code, its ratio to the fit interpolated linearly between the run
    codes of a coarse step and held beyond them."""
    held = fitted.copy()
    for step in range(4):
        codes = [code for code in sorted(ring) if code >> 5 == step]
        if not codes:
            continue
        span = np.arange(step * 32, step * 32 + 32)
        held[span] = fitted[span] * np.interp(span, codes, [ring[code] / fitted[code] for code in codes])
        if np.any(np.diff(held[span]) <= 0):
            raise TableError(f"the ring held to its run codes does not rise with the fine code in coarse step {step}")
    return held


def ring_points(measure, targets=TARGETS):
    """Ring frequency at the coarse anchors and at the codes nearest each target's ring, and the trim code for the
    middle target.

    The anchors and the middle of the target's coarse step fix a first fit, whose nearest codes to each target
    are then run and the fit redone, until no new code is asked for."""
    ring = {code: measure(code) for code in COARSE_ANCHORS}
    goals = [target / N * 8 for target in targets]

    # Middle of the coarse step that holds the middle target
    middle = sorted(goals)[len(goals) // 2]
    below = max((code for code in COARSE_ANCHORS if ring[code] <= middle), default=0)
    ring[min(below + 16, 127)] = measure(min(below + 16, 127))

    for _ in range(3):
        fitted, _ = fit_ring(ring)
        nearest = {int(np.argmin(np.abs(fitted - goal))) for goal in goals}
        new = sorted(nearest - set(ring))
        if not new:
            break
        for code in new:
            ring[code] = measure(code)
    fitted, _ = fit_ring(ring)
    return ring, int(np.argmin(np.abs(fitted - middle)))


# VCO

def vco_basis(bands, volts):
    """Terms of 1/f^2: constant, each band bit's capacitance, and the varactor's change from vmid at 0.30 and 0.85 V.

    The varactor is the same device in every band, so its change in capacitance with vctrl is shared."""
    bands = np.asarray(bands)
    volts = np.asarray(volts, dtype=float)
    columns = [np.ones(bands.shape)] + [(bands >> bit) & 1 for bit in range(4)]
    columns += [np.isclose(volts, POINTS[0]), np.isclose(volts, POINTS[2])]
    return np.column_stack(columns).astype(float)


def fit_vco(points):
    """Every band at the three vctrl points from the measured points, and the worst residual."""
    keys = sorted(points)
    basis = vco_basis([band for band, _ in keys], [volts for _, volts in keys])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise TableError(f"the VCO points {keys} do not fix all seven terms")
    inverse_square = np.array([1 / points[key] ** 2 for key in keys])
    terms, *_ = np.linalg.lstsq(basis, inverse_square, rcond=None)
    grid = [(band, volts) for band in range(16) for volts in POINTS]
    values = 1 / np.sqrt(vco_basis([band for band, _ in grid], [volts for _, volts in grid]) @ terms)
    fitted = dict(zip(grid, values))
    residual = max(abs(fitted[key] / points[key] - 1) for key in keys)
    return fitted, residual


def band_probes(measure_mid, target):
    """Bands that the logic's band search can probe for a target, and the bands it can end in.

    The search keeps a band bit when the band counts above the target. Between BAND_KEEP and BAND_DROP of the
    target both outcomes are followed."""
    probed, ends = set(), set()

    def walk(found, bit):
        if bit < 0:
            ends.add(found)
            return
        trial = found | (1 << bit)
        probed.add(trial)
        ratio = measure_mid(trial) / target - 1
        if ratio > BAND_KEEP:
            walk(trial, bit - 1)
        if ratio < BAND_DROP:
            walk(found, bit - 1)

    walk(0, 3)
    return probed, ends


def lock_voltage(curve, target):
    """vctrl at which a band's quadratic through its three points meets the target, carried on straight outside."""
    volts = np.array(POINTS)
    hertz = np.array([curve[point] for point in POINTS])
    if not np.all(np.diff(hertz) > 0):
        raise TableError(f"a band does not tune upward over {POINTS} V: {hertz / 1e9} GHz")
    if target < hertz[0]:
        return volts[0] + (target - hertz[0]) / ((hertz[1] - hertz[0]) / (volts[1] - volts[0]))
    if target > hertz[-1]:
        return volts[-1] + (target - hertz[-1]) / ((hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]))
    fine = np.linspace(volts[0], volts[-1], 2201)
    return float(np.interp(target, np.polyval(np.polyfit(volts, hertz, 2), fine), fine))


def side(volts):
    """The table's vctrl point on the side of vmid where volts lies, or None at vmid."""
    if abs(volts - VMID) < 1e-3:
        return None
    return POINTS[0] if volts < VMID else POINTS[2]


def released_bands(curve, ends, target, run_side):
    """Bands in which the logic can release the loop for a target: the search's ends and the vwin rule's steps.

    curve(band) gives the band's frequency at the three points as the tables hold them now. run_side(band, volts)
    runs the band at that point, after which curve gives the run's value. vctrl moves from vmid, or from the lock
    point of the band before a step, to the band's lock point, and the point on each side of vmid that it crosses
    is run. A band one code higher runs slower, so vctrl below the inner window steps the band up."""
    released = set()

    def walk(band, start, steps):
        released.add(band)
        volts = lock_voltage(curve(band), target)
        for point in {side(start), side(volts)} - {None}:
            run_side(band, point)
        volts = lock_voltage(curve(band), target)
        if steps == 2:
            return
        if volts < VWIN[0] + VWIN_MARGIN and band < 15:
            walk(band + 1, volts, steps + 1)
        if volts > VWIN[1] - VWIN_MARGIN and band > 0:
            walk(band - 1, volts, steps + 1)

    for band in sorted(ends):
        walk(band, VMID, 0)
    return released


def vco_points(measure, targets=TARGETS):
    """VCO frequency at vmid in every band that the band search can probe, and on the side of vmid that vctrl
    crosses in every band where the logic can release the loop. The other points come from fit_vco.

    measure(band, volts) gives the frequency, with volts None for the preset to vmid."""
    points = {}

    def probe(band, volts):
        key = (band, volts)
        if key not in points:
            points[key] = measure(band, None if volts == VMID else volts)
        return points[key]

    def full_rank():
        keys = sorted(points)
        basis = vco_basis([key[0] for key in keys], [key[1] for key in keys])
        return np.linalg.matrix_rank(basis) == basis.shape[1]

    # Band searches at vmid
    probed, ends = set(), {}
    for target in targets:
        bands, ends[target] = band_probes(lambda band: probe(band, VMID), target)
        probed |= bands

    # Both sides of one end band of the middle target fix the varactor's terms; the end bands give what the
    # searches left open of the band bits
    middle = sorted(targets)[len(targets) // 2]
    for volts in (POINTS[0], POINTS[2]):
        probe(min(ends[middle]), volts)
    for band in (0, 15):
        if full_rank():
            break
        probe(band, VMID)
    if not full_rank():
        raise TableError(f"the VCO points {sorted(points)} do not fix all seven terms")

    def curve(band):
        fitted, _ = fit_vco(points)
        return {volts: points.get((band, volts), fitted[(band, volts)]) for volts in POINTS}

    released = set()
    for target in targets:
        released |= released_bands(curve, ends[target], target, probe)
    return points, sorted(probed), sorted(released)


# Tables

@dataclass
class Table:
    corner: str
    ring: dict
    ring_fitted: np.ndarray
    ring_residual: float
    vco: dict
    vco_fitted: dict
    vco_residual: float
    probed: list
    released: list
    trim: int

    def vco_value(self, band, volts):
        return self.vco.get((band, volts), self.vco_fitted[(band, volts)])


def measure(corner, ring_frequency, vco_frequency):
    """Run the ring and VCO at the codes and points that the logic's searches reach for the three targets."""
    ring, trim = ring_points(ring_frequency)
    ring_fitted, ring_residual = fit_ring(ring)
    vco, probed, released = vco_points(lambda band, volts: vco_frequency(band, trim, volts))
    vco_fitted, vco_residual = fit_vco(vco)
    return Table(corner=corner, ring=ring, ring_fitted=ring_fitted, ring_residual=ring_residual, vco=vco,
                 vco_fitted=vco_fitted, vco_residual=vco_residual, probed=probed, released=released, trim=trim)


def describe(table):
    """What was run and what was fitted, as printed by the bench and written into the table's header."""
    codes = sorted(table.ring)

    def bands(volts):
        found = [str(band) for band, point in sorted(table.vco) if point == volts]
        return " ".join(found) or "none"

    return [
        f"ring run at {len(codes)} codes ({' '.join(map(str, codes))}); the other {128 - len(codes)} codes from a "
        f"five-term fit of the period (within {table.ring_residual * 100:.2f}% at the run codes), held to the run "
        f"codes by its ratio to them, interpolated between the run codes of a coarse step",
        f"VCO run with the trim at code {table.trim}: at vmid (preset) in bands {bands(VMID)}, at 0.30 V in bands "
        f"{bands(POINTS[0])}, at 0.85 V in bands {bands(POINTS[2])}; the other {48 - len(table.vco)} of 48 points "
        f"from a seven-term fit of 1/f^2, within {table.vco_residual * 100:.3f}% at the run points; the band search "
        f"can probe bands {' '.join(map(str, table.probed))} and release the loop in bands "
        f"{' '.join(map(str, table.released))}",
        f"ILFD lock range {LOCK_RANGE[0]:.2f} to {LOCK_RANGE[1]:.2f} of three times the ring, where the ilfd bench's "
        f"search stops (not run here)",
    ]


def write(table, path, source, root=ROOT):
    lines = [f"# Generated by tb/tables.py from {source}, corner {table.corner} (schematic, with the drawn ILFD's "
             f"extraction)",
             *(f"# {line}" for line in describe(table)),
             f"# netlist digest sha256 {digest(root)} of {', '.join(digest_files())}",
             "quantity,index,vctrl_v,value,measured"]
    for code in range(128):
        measured = f"{table.ring[code] / 1e9:.5f}" if code in table.ring else ""
        lines.append(f"ring_ghz,{code},,{table.ring_fitted[code] / 1e9:.5f},{measured}")
    for band in range(16):
        for volts in POINTS:
            measured = f"{table.vco[(band, volts)] / 1e9:.5f}" if (band, volts) in table.vco else ""
            lines.append(f"vco_ghz,{band},{volts:.3f},{table.vco_value(band, volts) / 1e9:.5f},{measured}")
    lines.append(f"lock_low_ratio,,,{LOCK_RANGE[0]:.5f},")
    lines.append(f"lock_high_ratio,,,{LOCK_RANGE[1]:.5f},")
    lines.append(f"ilfd_code,,,{table.trim},{table.trim}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def install(run, out=TABLES, root=ROOT):
    """Copy the tables of a locktime run at every corner into out, once their digest matches the blocks."""
    current = digest(root)
    for corner in CORNERS:
        source = run / "spec" / "locktime" / corner / "tables" / f"{corner}.csv"
        if not source.is_file():
            raise TableError(f"{source} is missing")
        found, _ = read_digest(source)
        if found != current:
            raise TableError(f"{source} came from other blocks than these (digest {found[:12]}, now {current[:12]})")
        text = source.read_text().replace("tb/tables.py from the locktime bench's own runs", "tb/tables.py (make "
                                          "tables) from the locktime bench's runs on the blocks of the digest below", 1)
        (out / f"{corner}.csv").write_text(text)
        print(f"{corner}: {source} -> {out / f'{corner}.csv'}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Install the logic bench's tables from a locktime run at every corner.")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim ... locktime --corner tt,ss_hot,ff_cold")
    parser.add_argument("--out", type=Path, default=TABLES)
    arguments = parser.parse_args(argv)
    try:
        install(arguments.run, arguments.out)
    except TableError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
