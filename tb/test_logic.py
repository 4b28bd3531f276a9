"""cocotb cases: the logic closed around the analog model"""

import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from tb.analog import Analog, Options, Tables
from tb.cases import DIVIDER_LIMIT, Case, cases

FLAG_LOCK, FLAG_NO_FB, FLAG_TRIM_END, FLAG_BAND, FLAG_END_BAND, FLAG_LOST, FLAG_FAIL = (1 << bit for bit in range(7))
ADDR_FLAGS = 1


def now():
    return get_sim_time("step")


class Ports:
    """Handles looked up once, since a lookup costs more than a read."""

    def __init__(self, dut):
        self.codes = {name: getattr(dut, name) for name in ("trim", "band", "icp", "vco_en", "preset")}
        self.flags = {name: getattr(dut, name) for name in ("vwin_low", "vwin_high", "vwin_outer_low",
                                                             "vwin_outer_high")}
        self.fb = dut.fb
        self.lockwin = dut.lockwin
        self.lock = dut.lock
        self.rdata = dut.reg_rdata
        self.state = dut.cal.state
        self.refclk = dut.refclk

    def read_codes(self):
        return {name: int(handle.value) for name, handle in self.codes.items()}


async def reset(dut, period):
    dut.rst_n.value = 0
    for name in ("pgood", "fb", "lockwin", "vwin_low", "vwin_high", "vwin_outer_low", "vwin_outer_high",
                 "reg_we", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = ADDR_FLAGS
    await Timer(10 * period, unit="step")
    dut.rst_n.value = 1


async def drive_fb(ports, analog, start, frequency, period):
    """fb's edges over one reference cycle from its phase at the cycle's start."""
    if frequency <= 0:
        return
    phase = analog.start_phase
    end = phase + frequency * period * 1e-15
    edges = []
    for offset, level in ((0.0, 1), (0.5, 0)):
        edge = math.ceil(phase - offset) + offset
        while edge < end:
            edges.append((start + round((edge - phase) / frequency * 1e15), level))
            edge += 1.0
    for time, level in sorted(edges):
        delay = time - now()
        if delay > 0:
            await Timer(delay, unit="step")
        ports.fb.value = level


async def run_case(dut, case):
    options = case.options
    period = 2 * round(0.5e15 / options.fref)
    options.fref = 1e15 / period
    analog = Analog(Tables.read(case.corner), options)
    ports = Ports(dut)
    clock = Clock(dut.refclk, period, unit="step")
    clock.start()
    await reset(dut, period)

    # Supply not up yet: no fb, every flag quiet
    await Timer(round(options.pgood_delay * 1e15), unit="step")
    dut.pgood.value = 1
    started = now()
    dut._log.info(f"{case.name}: pgood at {started / 1e9:.3f} us, ref {options.fref / 1e6:.2f} MHz")

    lock_at = None
    lost = False
    seen = 0
    highest_vctrl = 0.0
    trim_at_lock = None
    end_time = started + round(case.limit * 1e15)
    state = None
    trace = dut._log.isEnabledFor(10)
    rising = RisingEdge(ports.refclk)
    levels = {}
    while now() < end_time:
        await rising
        cycle_start = now()
        codes = ports.read_codes()
        frequency = analog.step(codes, pgood=True)
        for name, value in analog.flags().items():
            if levels.get(name) != value:
                levels[name] = value
                ports.flags[name].value = int(value)
        if levels.get("lockwin") != analog.lockwin:
            levels["lockwin"] = analog.lockwin
            ports.lockwin.value = int(analog.lockwin)
        await drive_fb(ports, analog, cycle_start, frequency, period)

        # Trace the sequencer
        if trace:
            current = int(ports.state.value)
            if current != state:
                state = current
                dut._log.debug(f"{case.name}: state {state} at {(now() - started) / 1e9:.3f} us, codes {codes}, "
                               f"vctrl {analog.vctrl:.3f} V")

        flags = int(ports.rdata.value)
        seen |= flags
        locked = int(ports.lock.value)
        if locked and lock_at is None:
            lock_at = now()
            trim_at_lock = codes["trim"]
            dut._log.info(f"{case.name}: lock at {(lock_at - started) / 1e9:.3f} us from pgood, trim {codes['trim']}, "
                          f"band {codes['band']}, icp {codes['icp']}, vctrl {analog.vctrl:.3f} V")
            if "drift" in case.checks:
                analog.options.drift_start = analog.time + 0.5e-6
                analog.options.drift_stop = analog.time + 12.5e-6
            end_time = min(end_time, lock_at + round(case.hold * 1e15))
        if lock_at is not None:
            highest_vctrl = max(highest_vctrl, analog.vctrl)
            if not locked:
                lost = True
                break
        if flags & (FLAG_FAIL | FLAG_NO_FB) and case.expect != "lock":
            break
        if flags & FLAG_FAIL:
            break

    clock.stop()
    lock_time = None if lock_at is None else (lock_at - started) / 1e9

    # Judge the case
    notes = []
    if case.expect == "lock":
        passed = lock_at is not None and not lost and not (seen & (FLAG_FAIL | FLAG_NO_FB))
        if lock_at is None:
            notes.append("never locked")
        if lost:
            notes.append("lost lock")
    elif case.expect == "no_fb":
        passed = bool(seen & FLAG_NO_FB) and lock_at is None
    else:
        passed = bool(seen & FLAG_FAIL) and lock_at is None
        if lock_at is not None:
            notes.append("lock was asserted")
    # A locked case must end with the ring within 0.75% of eight times the reference
    if case.expect == "lock" and trim_at_lock is not None:
        ring = options.ring_scale * analog.tables.ring[trim_at_lock]
        offset = ring / (8 * options.fref) - 1
        notes.append(f"trim {trim_at_lock} at {offset * 100:+.2f}%")
        if abs(offset) > 0.0075:
            passed = False
    if "trim_top" in case.checks and trim_at_lock not in (126, 127):
        passed = False
        notes.append(f"trim {trim_at_lock}, not at the top")
    if "trim_bottom" in case.checks and trim_at_lock not in (0, 1):
        passed = False
        notes.append(f"trim {trim_at_lock}, not at the bottom")
    if "trim_end" in case.checks and not seen & FLAG_TRIM_END:
        passed = False
        notes.append("no trim end flag")
    if "no_retry" in case.checks and int(dut.cal.retries.value) != 0:
        passed = False
        notes.append(f"{int(dut.cal.retries.value)} restarts")
    if "drift" in case.checks:
        notes.append(f"vctrl reached {highest_vctrl:.3f} V in lock")
        if highest_vctrl <= 0.77:
            passed = False
    if "divider" in case.checks:
        limit = DIVIDER_LIMIT[case.corner]
        notes.append(f"highest ring {analog.highest_ring / 1e9:.3f} GHz against {limit / 1e9:.1f} GHz")
        if analog.highest_ring >= limit:
            passed = False
    notes.append(f"flags 0x{seen:02x}, restarts {int(dut.cal.retries.value)}")
    return {"name": case.name, "corner": case.corner, "about": case.about, "passed": passed,
            "lock_time_us": lock_time, "notes": "; ".join(notes)}


def selected_cases():
    corner = os.environ.get("LOGIC_LOCK_TIME")
    if corner:
        return [Case(f"lock_time_{corner}_{target / 1e9:.2f}", corner, Options(fref=target / 24),
                     about=f"normal calibration at {corner}, {target / 1e9:.2f} GHz")
                for target in (11.75e9, 12.0e9, 12.25e9)]
    names = os.environ.get("LOGIC_CASES", "all")
    every = cases()
    if names == "all":
        return every
    wanted = names.split(",")
    return [case for case in every if case.name in wanted]


@cocotb.test()
async def calibration(dut):
    results = []
    path = os.environ["LOGIC_RESULTS"]
    for case in selected_cases():
        result = await run_case(dut, case)
        results.append(result)
        time = "none" if result["lock_time_us"] is None else f"{result['lock_time_us']:.3f} us"
        dut._log.info(f"{case.name}: {'pass' if result['passed'] else 'FAIL'}, lock time {time}, {result['notes']}")
        with open(path, "w") as handle:
            json.dump(results, handle, indent=1)
