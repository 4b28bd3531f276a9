"""cocotb cases: the logic closed around the analog model"""

import json
import math
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from tb.analog import PGOOD_RESPONSE, Analog, Options, Tables, read_pgood_response
from tb.cases import DIVIDER_LIMIT, Case, cases

FLAG_LOCK, FLAG_NO_FB, FLAG_TRIM_END, FLAG_BAND, FLAG_END_BAND, FLAG_LOST, FLAG_FAIL, FLAG_RAIL = (
    1 << bit for bit in range(8))
ADDR_FLAGS = 1
ADDR_CAUSE = 11
S_WAIT_PGOOD = 0
S_STOP = 18
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "txclk_cal.sv"


def retry_limit():
    match = re.search(r"localparam logic \[\d+:0\] RETRIES = \d+'d(\d+);", SEQUENCER.read_text())
    if not match:
        raise ValueError(f"RETRIES is not in {SEQUENCER}")
    return int(match.group(1))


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
        self.addr = dut.reg_addr
        self.pgood = dut.pgood
        self.cause = dut.cal.cause
        self.retries = dut.cal.retries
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


async def read_register(ports, address):
    """A register read through the port, three logic cycles after its address."""
    ports.addr.value = address
    for _ in range(12):
        await RisingEdge(ports.refclk)
    value = int(ports.rdata.value)
    ports.addr.value = ADDR_FLAGS
    return value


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

    # False pgood before the supply is up, with no fb
    elapsed = 0.0
    for start, stop in options.false_pgood:
        await Timer(round((start - elapsed) * 1e15), unit="step")
        ports.pgood.value = 1
        await Timer(round((stop - start) * 1e15), unit="step")
        ports.pgood.value = 0
        elapsed = stop
        dut._log.info(f"{case.name}: false pgood from {start * 1e6:.3f} to {stop * 1e6:.3f} us after reset")

    # Supply not up yet: no fb, every flag quiet
    await Timer(round((options.pgood_delay - elapsed) * 1e15), unit="step")
    early_flags = int(ports.rdata.value)
    ports.pgood.value = 1
    started = now()
    dut._log.info(f"{case.name}: pgood at {started / 1e9:.3f} us, ref {options.fref / 1e6:.2f} MHz")

    lock_at = None
    lost = False
    lost_at = None
    relock_at = None
    fail_at = None
    left_stop = False
    seen = 0
    seen_while_down = 0
    cause_seen = 0
    flags = 0
    highest_vctrl = 0.0
    trim_at_lock = None
    trim_at_relock = None
    end_time = started + round(case.limit * 1e15)
    state = None
    trace = dut._log.isEnabledFor(10)
    rising = RisingEdge(ports.refclk)
    levels = {}
    pgood = True
    counting = None
    cycle = 0
    while now() < end_time:
        await rising
        cycle += 1
        cycle_start = now()
        codes = ports.read_codes()
        supply = analog.pgood(codes["vco_en"])
        if supply != pgood:
            pgood = supply
            ports.pgood.value = int(pgood)
            dut._log.info(f"{case.name}: pgood {'rises' if pgood else 'falls'} at {(now() - started) / 1e9:.3f} us")
        frequency = analog.step(codes, pgood=pgood)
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

        # The flags read those of an earlier attempt until a logic cycle after the first attempt starts
        if counting is None and int(ports.state.value) != S_WAIT_PGOOD:
            counting = cycle + 8
        if counting is None or cycle < counting:
            continue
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
            analog.schedule(options.pgood_after_lock)
            if "relock" not in case.checks:
                end_time = min(end_time, lock_at + round(case.hold * 1e15))
        elif locked and lost_at is not None and relock_at is None:
            relock_at = now()
            trim_at_relock = codes["trim"]
            dut._log.info(f"{case.name}: lock again at {(relock_at - started) / 1e9:.3f} us from pgood, trim "
                          f"{codes['trim']}, band {codes['band']}, restarts {int(ports.retries.value)}")
            end_time = min(end_time, relock_at + round(case.hold * 1e15))
        if lock_at is not None:
            highest_vctrl = max(highest_vctrl, analog.vctrl)
            if not locked:
                if "relock" in case.checks and relock_at is None:
                    if lost_at is None:
                        lost_at = now()
                        dut._log.info(f"{case.name}: lock lost at {(lost_at - started) / 1e9:.3f} us")
                    seen_while_down |= flags
                    cause_seen |= int(ports.cause.value)
                else:
                    lost = True
                    break

        # A stop after the retry limit must hold with the VCO off
        if fail_at is not None and (int(ports.state.value) != S_STOP or codes["vco_en"]):
            left_stop = True
        if flags & FLAG_FAIL and "rail_fail" in case.checks:
            if fail_at is None:
                fail_at = now()
                end_time = min(end_time, fail_at + round(case.hold * 1e15))
            continue
        if flags & (FLAG_FAIL | FLAG_NO_FB) and case.expect != "lock":
            break
        if flags & FLAG_FAIL:
            break

    restarts = int(ports.retries.value)
    cause = await read_register(ports, ADDR_CAUSE) if {"rail_fail", "false_pgood", "relock"} & set(case.checks) else 0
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
    for label, trim in (("trim", trim_at_lock), ("trim at the second lock", trim_at_relock)):
        if case.expect == "lock" and trim is not None:
            ring = options.ring_scale * analog.tables.ring[trim]
            offset = ring / (8 * options.fref) - 1
            notes.append(f"{label} {trim} at {offset * 100:+.2f}%")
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
    if "no_retry" in case.checks and restarts != 0:
        passed = False
        notes.append(f"{restarts} restarts")
    if "drift" in case.checks:
        notes.append(f"vctrl reached {highest_vctrl:.3f} V in lock")
        if highest_vctrl <= 0.77:
            passed = False
    if "divider" in case.checks:
        limit = DIVIDER_LIMIT[case.corner]
        notes.append(f"highest ring {analog.highest_ring / 1e9:.3f} GHz against {limit / 1e9:.1f} GHz")
        if analog.highest_ring >= limit:
            passed = False
    if "rail_fail" in case.checks:
        if not flags & FLAG_RAIL:
            passed = False
            notes.append("no rail flag next to fail")
        if restarts != retry_limit():
            passed = False
            notes.append(f"{restarts} restarts, not {retry_limit()}")
        if fail_at is None or left_stop:
            passed = False
            notes.append("did not hold its stop" if left_stop else "never failed")
        if cause != FLAG_RAIL:
            passed = False
            notes.append(f"cause 0x{cause:02x}, not rail")
    if "false_pgood" in case.checks:
        notes.append(f"flags 0x{early_flags:02x} before the supply")
        if not early_flags & FLAG_NO_FB:
            passed = False
            notes.append("the false pgood did not end in no_fb")
    if {"false_pgood", "relock"} & set(case.checks):
        if flags != FLAG_LOCK or cause != 0:
            passed = False
            notes.append(f"flags 0x{flags:02x} and cause 0x{cause:02x} next to lock")
    if "relock" in case.checks:
        notes.append(f"flags 0x{seen_while_down:02x} and cause 0x{cause_seen:02x} while down")
        if relock_at is None:
            passed = False
            notes.append("never locked again")
        if not seen_while_down & FLAG_RAIL or not cause_seen & FLAG_RAIL:
            passed = False
            notes.append("the rail cause was not readable after the fall")
        if restarts != 1:
            passed = False
            notes.append(f"{restarts} restarts, not 1")
    notes.append(f"flags 0x{seen:02x}, restarts {restarts}")
    return {"name": case.name, "corner": case.corner, "about": case.about, "passed": passed,
            "lock_time_us": lock_time, "restarts": restarts, "notes": "; ".join(notes)}


def selected_cases():
    corner = os.environ.get("LOGIC_LOCK_TIME")
    if corner:
        path = os.environ.get(PGOOD_RESPONSE)
        rise, fall = read_pgood_response(path) if path else ([], [])
        return [Case(f"lock_time_{corner}_{target / 1e9:.2f}", corner,
                     Options(fref=target / 24, pgood_rise=rise, pgood_fall=fall),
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
