"""Icarus reset test: every output known after reset, whatever the inputs"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

INPUTS = ("pgood", "fb", "lockwin", "vwin_low", "vwin_high", "vwin_outer_low", "vwin_outer_high", "reg_we")
BUSES = {"reg_addr": 4, "reg_wdata": 8}
OUTPUTS = ("reg_rdata", "clk_ctrl", "lock", "band", "trim", "icp", "vco_en", "preset")
SEED = 20261221
CYCLES = 400


def unknown(dut):
    """Output names that hold an X or a Z."""
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def drive_unknown(dut):
    for name in INPUTS:
        getattr(dut, name).value = "X"
    for name, width in BUSES.items():
        getattr(dut, name).value = "X" * width


def drive_random(dut, generator):
    for name in INPUTS:
        getattr(dut, name).value = generator.getrandbits(1)
    for name, width in BUSES.items():
        getattr(dut, name).value = generator.getrandbits(width)


@cocotb.test()
async def reset_outputs(dut):
    generator = random.Random(SEED)
    misses = []

    # The flops start unknown, so the check must see them before any reset
    await Timer(1, unit="ns")
    if not unknown(dut):
        misses.append("the check saw no unknown output before reset, so it cannot be trusted")
    dut._log.info(f"before reset: {', '.join(unknown(dut))} unknown")

    clock = Clock(dut.refclk, 2000, unit="ps")
    clock.start()

    # Reset with every input unknown, released with them still unknown
    for phase in ("unknown", "random"):
        dut.rst_n.value = 0
        if phase == "unknown":
            drive_unknown(dut)
        else:
            drive_random(dut, generator)
        await Timer(20, unit="ns")
        held = unknown(dut)
        dut.rst_n.value = 1
        for cycle in range(CYCLES):
            await RisingEdge(dut.refclk)
            if phase == "random":
                drive_random(dut, generator)
            if cycle >= 16:
                for name in unknown(dut):
                    misses.append(f"{phase}: {name} unknown at cycle {cycle}")
        for name in held:
            misses.append(f"{phase}: {name} unknown during reset")
        dut._log.info(f"{phase} inputs: {len(misses)} unknown outputs so far")

    # Reference itself unknown during reset
    clock.stop()
    dut.rst_n.value = 0
    dut.refclk.value = "X"
    drive_unknown(dut)
    await Timer(20, unit="ns")
    for name in unknown(dut):
        misses.append(f"refclk unknown: {name} unknown during reset")

    for line in misses[:20]:
        dut._log.info(line)
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump({"unknown_outputs": len(misses), "misses": misses[:100]}, handle)
