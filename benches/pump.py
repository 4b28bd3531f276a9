# txclk pump bench

import functools
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import (BAND_RAISES, GAIN_STATE_STOP, VMID, bias, pump_code, running_state, settled_frequency,
                               successive_approximation, trim_code, vco_frequency)
from benches.sim import FREF, TARGET, Codes, Corner, SimulationError, bits, run_control, simulate
from benches.tuning import calibrated_lock_gain
from measure import MeasureError
from measure.spur import fundamental, narrowband_spur

PERIOD = 1 / FREF
CODES = (0, 3, 7)

# The nominal run takes the calibrated trim, so that its calibration runs are those of the model and jitter benches.
# A mismatch sample, whose runs no other bench shares, holds mid trim instead of running the trim search, because
# the trim moves the local gain by under 0.5% (tt, codes 0, 64 and 69).
SAMPLE_TRIM = 64

# Pump runs: the filter's ripple is judged over the last cycles, in two halves that must agree. In 20-cycle runs at
# each corner the ripple over any 5 cycles from the fifth on lies within 0.7% of that over the last 5.
SETTLE_CYCLES = 4
JUDGED_CYCLES = 10
MAX_STEP = 10e-12
PERIODIC = 0.02
# A difference under 1 uV (a spur near -125 dBc) counts as periodic, since the ripple at a code can be that small
RIPPLE_FLOOR = 1e-6

# Edges of the reference and the feedback, both through 50 ohm
EDGE = 60e-12
FIRST_EDGE = 1e-9

# Static currents at three output voltages across the pump window
OUTPUTS = (0.30, 0.575, 0.85)


def lock_gain(corner, trim):
    """The band and vctrl that calibration picks for N fref, and the VCO's local gain there in its running state.

    The band search runs from the operating point, the lock search from the running state at vmid in that band,
    and the gain is the slope of the lock search's last two probes. The runs are those of the model bench's lock
    point for N fref at the same trim."""
    band_run = functools.cache(lambda band: vco_frequency(corner, band, trim))
    band, _ = successive_approximation(band_run, 4, TARGET, BAND_RAISES)
    state = running_state(corner, Codes(band=band, trim=trim, vtune=VMID), GAIN_STATE_STOP)
    band, vtune, kvco = calibrated_lock_gain(lambda band, volts: band_run(band), TARGET,
                                             lambda band, volts: settled_frequency(corner, band, trim, volts, state))
    print(f"lock point at trim {trim}: band {band}, vctrl {vtune:.4f} V for {TARGET / 1e9:.3f} GHz, local Kvco "
          f"{kvco / 1e6:.1f} MHz/V in the running state; {band_run.cache_info().misses} VCO runs from the operating "
          f"point, {settled_frequency.cache_info().misses} from the running state", flush=True)
    return band, vtune, kvco


def pump_deck(band, icp, vtune, offset):
    """PFD, pump, filter and window comparators on the bias block, the VCO's varactors loading vctrl.

    The VCO is off, so its tank sits at the rail and the run needs no step for 12 GHz. The feedback's edges are
    those of the reference, offset by the given time."""
    level = {0: "0", 1: "vdd"}
    pump_bits = " ".join(level[bit] for bit in bits(icp, 3))
    band_bits = " ".join(level[bit] for bit in bits(band, 4))
    delay = FIRST_EDGE - EDGE / 2
    high = PERIOD / 2 - EDGE
    return "\n".join([
        "vvin vin 0 {vin}",
        "vvdd vdd 0 {vdd}",
        "* the pump on its own rail, to read its current",
        "vvddcp vddcp 0 {vdd}",
        *bias(0, ("ib_vco", "ib_cp", "ib_vwin", "ib_ldo")),
        "xldo vin vdd 0 ib_ldo vref vdd18 pgood ldo",
        f"xvco vdd18 0 ib_vco 0 vtune {band_bits} tank_p tank_n vco",
        "xcoil tank_p tank_n vdd18 0 tankcoil",
        "cw_tank_p tank_p 0 {15f*wire}",
        "cw_tank_n tank_n 0 {15f*wire}",
        "* reference and feedback, 500 MHz through 50 ohm with 60 ps edges",
        f"vrefsource refsource 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "rrefsource refsource ref 50",
        f"vfbsource fbsource 0 pulse(0 {{vdd}} {delay + offset:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "rfbsource fbsource fb 50",
        "cw_fb fb 0 {5f*wire}",
        "xpfd vdd 0 ref fb up upb dn dnb lockwin pfd",
        f"xcp vddcp 0 ib_cp up upb dn dnb {pump_bits} 0 vmid cpout cpump",
        "* the pump's current into the filter",
        "vsense cpout vcp 0",
        "xlpf vcp vtune 0 lpf",
        "cw_vtune vtune 0 {10f*wire}",
        "xwin vdd 0 ib_vwin vtune vlo vhi vwin_low vwin_high vwin_outer_low vwin_outer_high vwin",
        "* logic inputs on the flags",
        "xlowbuf lowbuf vwin_low vdd 0 sg13g2_inv_1",
        "xhighbuf highbuf vwin_high vdd 0 sg13g2_inv_1",
        "xlockbuf lockbuf lockwin vdd 0 sg13g2_inv_1",
        f".ic v(vcp)={vtune:.5f} v(vtune)={vtune:.5f} v(xlpf.nz)={vtune:.5f} v(cpout)={vtune:.5f}"])


def pump_run(corner, band, icp, vtune, offset=0.0, step=MAX_STEP):
    """Net charge a reference cycle and the ripple on vctrl at the fundamental, with the edges offset."""
    cycles = SETTLE_CYCLES + JUDGED_CYCLES
    stop = FIRST_EDGE + (cycles + 0.5) * PERIOD
    name = f"pump_{icp}" if offset == 0 else f"pump_{icp}_{offset * 1e12:+.1f}ps"
    if step != MAX_STEP:
        name += f"_step_{step * 1e12:g}ps"
    saved = ["v(vtune)", "i(vsense)", "i(vvddcp)"]
    # The default solver: KLU failed the operating point of a mismatch sample's bias block at tt
    waves, _ = simulate(corner, name, pump_deck(band, icp, vtune, offset), saved, stop, step, top_level=False)
    time = waves["time"]

    # Judge whole cycles that start half a period before a reference edge
    start = FIRST_EDGE - PERIOD / 2 + SETTLE_CYCLES * PERIOD
    half = JUDGED_CYCLES // 2
    end = start + JUDGED_CYCLES * PERIOD
    inside = (time >= start) & (time <= end)
    charge = np.trapezoid(waves["i(vsense)"][inside], time[inside]) / JUDGED_CYCLES
    supply = -np.trapezoid(waves["i(vvddcp)"][inside], time[inside]) / (end - start)
    first = fundamental(time, waves["v(vtune)"], start, PERIOD, half)
    second = fundamental(time, waves["v(vtune)"], start + half * PERIOD, PERIOD, half)
    drift = (np.interp(end, time, waves["v(vtune)"]) - np.interp(start, time, waves["v(vtune)"])) / JUDGED_CYCLES
    print(f"code {icp}, offset {offset * 1e12:+.1f} ps: {charge * 1e15:+.4f} fC a cycle, ripple {first * 1e6:.3f} and "
          f"{second * 1e6:.3f} uV over cycles {SETTLE_CYCLES} to {SETTLE_CYCLES + half} and on, vctrl drifts "
          f"{drift * 1e6:+.3f} uV a cycle, pump supply {supply * 1e6:.1f} uA", flush=True)
    if abs(second - first) > max(PERIODIC * max(first, second), RIPPLE_FLOOR):
        raise SimulationError(f"the ripple at code {icp} is not periodic yet: {first * 1e6:.3f} uV and then "
                              f"{second * 1e6:.3f} uV over {half} cycles each")
    return charge, second, supply


def control_run(corner, name, body, control, expected):
    """Run a deck with a control block and return what it printed as name = number."""
    printed = run_control(corner, name, body, control.splitlines(), options=[".option method=trap"])
    values = {}
    for key, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", printed):
        try:
            values[key] = float(number)
        except ValueError:
            raise SimulationError(f"{name} printed {key} = {number}; see {name}.log") from None
    if missing := [key for key in expected if key not in values]:
        raise SimulationError(f"{name} printed no {', '.join(missing)}; see {name}.log")
    return values


def static_currents(corner):
    """Up and down currents of the pump into its output held across the window, at three codes, on the bias block."""
    body = "\n".join([
        "vvin vin 0 {vin}",
        "vvdd vdd 0 {vdd}",
        *bias(0, ("ib_cp", "ib_vwin")),
        "* switch drives, up on first",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "vq0 icp0 0 0",
        "vq1 icp1 0 0",
        "vq2 icp2 0 0",
        "xcp vdd 0 ib_cp up upb dn dnb icp0 icp1 icp2 0 vmid out cpump",
        f"vforce out 0 {OUTPUTS[1]}",
        "* window comparators on a swept vctrl",
        "vsweep sweep 0 0.575",
        "xwin vdd 0 ib_vwin sweep vlo vhi vwin_low vwin_high vwin_outer_low vwin_outer_high vwin",
        "xlowbuf lowbuf vwin_low vdd 0 sg13g2_inv_1",
        "xhighbuf highbuf vwin_high vdd 0 sg13g2_inv_1"])
    lines = ["set num_threads=1"]
    for code in CODES:
        for index, bit in enumerate(bits(code, 3)):
            lines.append(f"alter vq{index} dc = {corner.vdd * bit}")
        for side, levels in (("up", (1, 0, 0, 1)), ("dn", (0, 1, 1, 0))):
            for source, bit in zip(("vup", "vupb", "vdn", "vdnb"), levels):
                lines.append(f"alter {source} dc = {corner.vdd * bit}")
            step = OUTPUTS[1] - OUTPUTS[0]
            lines += [f"dc vforce {OUTPUTS[0]} {OUTPUTS[-1]} {step}",
                      "let amps = abs(i(vforce))"]
            lines += [f"let c{code}_{side}_{index} = 1e6*amps[{index}]" for index in range(len(OUTPUTS))]
            lines += [f"echo \"c{code}_{side}_{index} = $&c{code}_{side}_{index}\"" for index in range(len(OUTPUTS))]
    lines += ["dc vsweep 0.2 1.0 0.002",
              "meas dc vwin_lo_v find v(sweep) when v(vwin_low)=0.6 fall=last",
              "meas dc vwin_hi_v find v(sweep) when v(vwin_high)=0.6 rise=last",
              "op",
              "let ref_lo = v(vlo)",
              "let ref_hi = v(vhi)",
              "let ref_mid = v(vmid)",
              'echo "vlo_v = $&ref_lo"',
              'echo "vhi_v = $&ref_hi"',
              'echo "vmid_v = $&ref_mid"']
    expected = [f"c{code}_{side}_{index}" for code in CODES for side in ("up", "dn") for index in range(len(OUTPUTS))]
    expected += ["vwin_lo_v", "vwin_hi_v", "vlo_v", "vhi_v", "vmid_v"]
    values = control_run(corner, "static", body, "\n".join(lines), expected)
    for name in ("vwin_lo_v", "vwin_hi_v"):
        print(f"{name} = {values[name]:.4f}")
    print(f"window comparators trip at {values['vwin_lo_v']:.4f} and {values['vwin_hi_v']:.4f} V against bias levels "
          f"{values['vlo_v']:.4f} and {values['vhi_v']:.4f} V; vmid {values['vmid_v']:.4f} V", flush=True)
    worst = 0.0
    for code in CODES:
        for index, volts in enumerate(OUTPUTS):
            up, down = values[f"c{code}_up_{index}"], values[f"c{code}_dn_{index}"]
            match = 200 * (up - down) / (up + down)
            print(f"code {code}, out {volts:.3f} V: up {up:.2f} uA, down {down:.2f} uA, match {match:+.3f}%", flush=True)
            worst = max(worst, abs(match))
    return worst


def requested_offsets():
    """Feedback delays (s) of the recorded offset sweep, from PUMP_OFFSETS_PS, or none."""
    try:
        offsets = [float(word) * 1e-12 for word in os.environ.get("PUMP_OFFSETS_PS", "").replace(",", " ").split()]
    except ValueError as error:
        raise SimulationError(f"PUMP_OFFSETS_PS takes delays in ps: {error}") from None
    if len(offsets) == 1 or not all(np.isfinite(offsets)):
        raise SimulationError("PUMP_OFFSETS_PS needs at least two finite delays")
    return offsets


def static_offset(corner, band, icp, vtune, offsets, charges):
    """The feedback delay (s) at which the net charge a cycle is zero, by a straight line through the runs."""
    for offset in offsets:
        if offset not in charges:
            charges[offset] = pump_run(corner, band, icp, vtune, offset)[0]
    times = np.array(sorted(charges))
    values = np.array([charges[offset] for offset in times])
    slope, intercept = np.polyfit(times, values, 1)
    residual = np.max(np.abs(values - (slope * times + intercept)))
    if not slope > 0:
        raise SimulationError(f"the net charge does not rise with the feedback delay at code {icp}")
    print(f"code {icp}: {slope * 1e3:.4f} fC/ps ({slope * 1e6:.1f} uA) against the feedback delay, straight within "
          f"{residual * 1e15:.4f} fC over {times[0] * 1e12:+.0f} to {times[-1] * 1e12:+.0f} ps", flush=True)
    return -intercept / slope


def main():
    try:
        corner = Corner()
        offsets = requested_offsets()
        print(f"pump bench at {corner.name}: vdd {corner.vdd} V, vin {corner.vin} V", flush=True)
        begin = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # Static match across the window, at the nominal run alone: a mismatch sample judges only its spur, and the
        # window comparators' sweep failed its first point in the bandgap core of one sample at tt
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        if not sample:
            print(f"worst_match_pct = {static_currents(corner):.4f}")

        # Lock point, its gain and the pump code that the logic applies in its band
        trim = SAMPLE_TRIM if sample else trim_code(corner)
        band, vtune, kvco = lock_gain(corner, trim)
        icp = pump_code(band)
        print(f"lock_vctrl_v = {vtune:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"icp_code = {icp}")

        # Net charge and ripple at the calibrated code, and at every code of the recorded sweep when PUMP_CODES is
        # set (make pump-codes). No row judges the other codes, so signoff's runs leave them out.
        every_code = os.environ.get("PUMP_CODES", "") not in ("", "0") and not offsets and not sample
        ripple, charges = {}, {}
        for code in sorted({*CODES, icp}) if every_code else [icp]:
            charges[code], ripple[code], _ = pump_run(corner, band, code, vtune)
            print(f"qnet_fc_code{code} = {charges[code] * 1e15:.4f}")
            print(f"ripple_uv_code{code} = {ripple[code] * 1e6:.4f}")
        if every_code:
            print(f"net_charge_fc = {max(abs(charges[code]) for code in CODES) * 1e15:.4f}")

        # Offset of zero net charge at the calibrated code alone, when asked for
        if offsets:
            zero = static_offset(corner, band, icp, vtune, offsets, {0.0: charges[icp]})
            print(f"static_offset_ps = {zero * 1e12:.3f}")

        spur = narrowband_spur(kvco, ripple[icp], FREF)
        print(f"ripple at code {icp}: {ripple[icp] * 1e6:.3f} uV peak at {FREF / 1e6:.0f} MHz, "
              f"Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
        print(f"ref_spur_dbc = {spur:.2f}")
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin
        print(f"pump bench: {seconds:.0f} s of simulator CPU", flush=True)
    except (MeasureError, SimulationError) as error:
        sys.exit(f"pump bench failed: {error}")


if __name__ == "__main__":
    main()
