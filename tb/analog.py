"""Analog part of txclk around the logic: ring, VCO, ILFD lock, dividers and the sampled loop"""

import csv
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.pump_table import nominal_current

TABLES = Path(__file__).resolve().parent / "tables"
# A bench that made its own tables names their folder here
TABLES_FOLDER = "LOGIC_TABLES"
# A bench that ran the regulator's answer to vco_en names its file here
PGOOD_RESPONSE = "LOGIC_PGOOD_RESPONSE"

VMID = 0.575
# Fine trim DAC into the drawn ILFD: the slowest of its measured steps, code 31 to 0 at ss_hot (44 to 81 ns over
# full-scale and one-code steps at tt, ss_hot and ff_cold)
DAC_TAU = 81e-9
LOCKWIN_THRESHOLD = 100e-12
RESET_DELAY = 150e-12
# The loop filter as built (blocks/lpf.sp)
FILTER = {"r1": 6.0e3, "c1": 200e-12, "c2": 2.0e-12, "r3": 2.0e3, "c3": 1.0e-12}


def filter_equations():
    """State matrix and pump input of the loop filter (v1, vcp, vtune), from the loop model."""
    from model.loop import LoopParameters, _state_equations

    a, b = _state_equations(LoopParameters(icp=140e-6, kvco=400e6, **FILTER), 0.0, 0.0)
    return a[:3, :3].tolist(), b[:3, 0].tolist()


def load_filter():
    """The filter equations that the parent process wrote, since the loop model's imports are slow in the simulator."""
    path = os.environ.get("LOGIC_FILTER")
    if path:
        with open(path) as handle:
            values = json.load(handle)
        return values["a"], values["b"]
    return filter_equations()


def read_pgood_response(path):
    """Intervals of low pgood after a rising and a falling vco_en edge, from a file of the form
    {"rise": [[start_s, stop_s], ...], "fall": [[start_s, stop_s], ...]}."""
    with open(path) as handle:
        values = json.load(handle)
    if not isinstance(values, dict) or sorted(values) != ["fall", "rise"]:
        raise ValueError(f"{path} must hold exactly the lists rise and fall")
    response = {}
    for edge in ("rise", "fall"):
        intervals = values[edge]
        if not isinstance(intervals, list):
            raise ValueError(f"{path}: {edge} is not a list")
        for interval in intervals:
            if (not isinstance(interval, list) or len(interval) != 2
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                               and math.isfinite(value) for value in interval)
                    or not 0 <= interval[0] < interval[1]):
                raise ValueError(f"{path}: {edge} interval {interval} is not [start_s, stop_s] with 0 <= start < stop")
        response[edge] = [(float(start), float(stop)) for start, stop in intervals]
    return response["rise"], response["fall"]


def phi1(x):
    """(exp(x) - 1) / x, exact at and near zero."""
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x / 2, np.expm1(safe) / safe)


@dataclass
class Tables:
    ring: np.ndarray
    vco: dict
    lock_low: float
    lock_high: float

    @classmethod
    def read(cls, corner, folder=None):
        folder = Path(folder or os.environ.get(TABLES_FOLDER) or TABLES)
        ring = np.zeros(128)
        vco = {}
        lock = {}
        with open(folder / f"{corner}.csv") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
        for quantity, index, volts, value, _ in rows[1:]:
            if quantity == "ring_ghz":
                ring[int(index)] = float(value) * 1e9
            elif quantity == "vco_ghz":
                vco.setdefault(int(index), []).append((float(volts), float(value) * 1e9))
            elif quantity in ("lock_low_ratio", "lock_high_ratio"):
                lock[quantity] = float(value)
        if np.any(ring <= 0) or sorted(vco) != list(range(16)):
            raise ValueError(f"the {corner} tables are incomplete")
        return cls(ring=ring, vco={band: sorted(points) for band, points in vco.items()},
                   lock_low=lock["lock_low_ratio"], lock_high=lock["lock_high_ratio"])


@dataclass
class Options:
    """What a case changes in the analog part."""
    fref: float = 500e6
    pgood_delay: float = 0.2e-6
    fb_absent: bool = False
    ring_scale: float = 1.0
    lock_range: float = None
    divider_limit: float = None
    band_spread: float = 1.0
    vco_ceiling: float = None
    drift_start: float = None
    drift_rate: float = 0.0
    drift_stop: float = None
    pin_phase: bool = False
    # pgood low within these intervals (start, stop) after each rising or falling vco_en edge, or after the first lock
    pgood_rise: list = field(default_factory=list)
    pgood_fall: list = field(default_factory=list)
    pgood_after_lock: list = field(default_factory=list)
    # pgood high within these intervals after reset while the supply is not up yet, so with no fb (vdd first)
    false_pgood: list = field(default_factory=list)


class Analog:
    def __init__(self, tables, options):
        self.tables = tables
        self.options = options
        self.fref = options.fref
        self.period = 1 / options.fref

        # Quadratic through each band's three points
        self.curves = {}
        for band, points in tables.vco.items():
            volts, hertz = zip(*points)
            self.curves[band] = np.polyfit(volts, hertz, 2)
        centre = np.polyval(self.curves[6], VMID)
        self.band_offset = {band: (options.band_spread - 1) * (np.polyval(self.curves[band], VMID) - centre)
                            for band in self.curves}

        # Filter states v1, vcp, vtune, diagonalised once
        a, b = load_filter()
        eigenvalues, vectors = np.linalg.eig(np.array(a))
        self.eigenvalues, self.vectors = eigenvalues.real, vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.pump_input = self.inverse @ np.array(b)

        self.time = 0.0
        self.dac = 0.0
        self.modes = self.inverse @ np.full(3, VMID)
        self.fb_phase = 0.0
        self.ref_phase = 0.0
        self.error = 0.0
        self.was_preset = True
        self.lockwin = False
        self.highest_ring = 0.0
        self.ilfd_locked = False
        self.vco_en = 0
        self.drops = []

    # Blocks

    def ring(self, coarse, dac):
        """Free-running ring at a coarse code and a fine DAC level in codes, between codes by interpolation."""
        low = int(min(max(math.floor(dac), 0), 30))
        fraction = min(max(dac - low, 0.0), 1.0)
        base = coarse * 32
        table = self.tables.ring
        return self.options.ring_scale * (table[base + low] + fraction * (table[base + low + 1] - table[base + low]))

    def vco(self, band, vctrl):
        """VCO frequency, the quadratic carried on as a straight line past the measured window."""
        curve = self.curves[band]
        volts = min(max(vctrl, 0.05), 1.15)
        if volts < 0.30:
            hertz = np.polyval(curve, 0.30) + np.polyval(np.polyder(curve), 0.30) * (volts - 0.30)
        elif volts > 0.85:
            hertz = np.polyval(curve, 0.85) + np.polyval(np.polyder(curve), 0.85) * (volts - 0.85)
        else:
            hertz = np.polyval(curve, volts)
        hertz += self.band_offset[band]
        if self.options.drift_start is not None and self.time > self.options.drift_start:
            end = self.time if self.options.drift_stop is None else min(self.time, self.options.drift_stop)
            hertz -= self.options.drift_rate * (end - self.options.drift_start)
        if self.options.vco_ceiling is not None:
            hertz = min(hertz, self.options.vco_ceiling)
        return float(hertz)

    def lock_range(self):
        if self.options.lock_range is not None:
            return 1 - self.options.lock_range, 1 + self.options.lock_range
        return self.tables.lock_low, self.tables.lock_high

    def divide(self, hertz):
        """The divider chain after the ILFD, dropping every other cycle above its limit."""
        limit = self.options.divider_limit
        if limit is not None and hertz > limit:
            return hertz / 16
        return hertz / 8

    @property
    def vctrl(self):
        return float(self.vectors[2] @ self.modes)

    def flags(self):
        volts = self.vctrl
        return {"vwin_low": volts < 0.38, "vwin_high": volts > 0.77,
                "vwin_outer_low": volts < 0.30, "vwin_outer_high": volts > 0.85}

    # Supply

    def pgood(self, vco_en):
        """pgood over the next reference cycle, low within any interval scheduled from a vco_en edge or lock."""
        if vco_en != self.vco_en:
            self.vco_en = vco_en
            self.schedule(self.options.pgood_rise if vco_en else self.options.pgood_fall)
        return not any(start <= self.time < stop for start, stop in self.drops)

    def schedule(self, intervals):
        """Add intervals of low pgood that start from now."""
        self.drops = [drop for drop in self.drops if drop[1] > self.time]
        self.drops.extend((self.time + start, self.time + stop) for start, stop in intervals)

    # One reference cycle

    def step(self, codes, pgood):
        """Advance one reference cycle with the logic's codes; return fb's frequency over it (0 for none)."""
        period = self.period
        coarse, fine = codes["trim"] >> 5, codes["trim"] & 31
        self.dac = fine + (self.dac - fine) * math.exp(-period / DAC_TAU)
        ring = self.ring(coarse, self.dac)

        # fb from the ring, or from the VCO through a locked ILFD
        self.ilfd_locked = False
        if not pgood or self.options.fb_absent:
            fb = 0.0
        else:
            fb = self.divide(ring)
            self.highest_ring = max(self.highest_ring, ring)
            if codes["vco_en"]:
                vco = self.vco(codes["band"], self.vctrl)
                low, high = self.lock_range()
                if low <= vco / (3 * ring) <= high:
                    self.ilfd_locked = True
                    fb = self.divide(vco / 3)

        # Loop: preset holds every filter node at vmid, and the PFD starts within a cycle on release
        if codes["preset"] or not codes["vco_en"] or fb == 0.0:
            self.modes = self.inverse @ np.full(3, VMID)
            self.was_preset = True
            self.lockwin = False
        else:
            if self.was_preset:
                self.was_preset = False
                offset = (self.ref_phase - self.fb_phase) % 1.0
                self.fb_phase = self.ref_phase - (offset - 1.0 if offset >= 0.5 else offset)
            # The PFD slips a cycle rather than hold more than a period of error, and keeps its sign
            while self.ref_phase - self.fb_phase > 1.0:
                self.fb_phase += 1.0
            while self.ref_phase - self.fb_phase < -1.0:
                self.fb_phase -= 1.0
            error = (self.ref_phase - self.fb_phase) / self.fref
            self.error = error
            self.lockwin = abs(error) > LOCKWIN_THRESHOLD
            icp = nominal_current(codes["icp"])
            width = min(abs(error), period - RESET_DELAY)
            before = self.vctrl
            self.advance(math.copysign(icp, error) * self.pump_window(error), width)
            self.advance(0.0, period - width)
            vco_start = self.vco(codes["band"], before)
            vco_end = self.vco(codes["band"], self.vctrl)
            low, high = self.lock_range()
            if low <= vco_end / (3 * ring) <= high:
                fb = self.divide((vco_start + vco_end) / 6)
            else:
                self.ilfd_locked = False
                fb = self.divide(ring)

        # Put fb's edges exactly on ref's once the loop has settled
        if self.options.pin_phase and not self.was_preset and self.ilfd_locked and abs(self.error) < 20e-12:
            self.fb_phase = self.ref_phase
            fb = self.fref

        self.start_phase = self.fb_phase
        self.fb_phase += fb * period
        self.ref_phase += 1.0
        self.time += period
        return fb

    def pump_window(self, error):
        """Pump current falls off outside its window near the rails."""
        volts = self.vctrl
        if error > 0:
            return min(max((1.1 - volts) / 0.2, 0.0), 1.0)
        return min(max((volts - 0.1) / 0.2, 0.0), 1.0)

    def advance(self, current, duration):
        if duration <= 0:
            return
        x = self.eigenvalues * duration
        self.modes = np.exp(x) * self.modes + duration * phi1(x) * self.pump_input * current
