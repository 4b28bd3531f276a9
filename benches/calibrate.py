# Calibration codes at a corner

import functools
import math
from dataclasses import dataclass

import numpy as np

from benches.sim import FREF, TARGET, VCO_STEP, Codes, SimulationError, running_load, simulate, supplies
from measure.edges import crossings, differential, frequency
from measure.netlist import flatten, read_netlist
from model.pump_table import code_for_band

RING_STEP = 1 / (TARGET / 3) / 50

# Lock-voltage search: from vmid, with a second probe from a gain near the middle of the bands' spread
VMID = 0.575
NOMINAL_GAIN = 450e6
SEARCH_RANGE = (0.25, 0.9)
PROBE_STEP = 0.02
RING_TARGET = 8 * FREF

# A band bit switches tank capacitance in, so the frequency falls as the band code rises
BAND_RAISES = False
TRIM_RAISES = True

# Half the span of the settled gain's central difference
GAIN_PROBE = 0.02

# A short running-state run serves the benches that need only the gain. A 24 ns run gave it within 1% of the 60 ns
# one (586 against 590 MHz/V, band 6 at tt), and a 12 ns run the model bench's bandwidths within 0.3% of the 24 ns
# run's at tt in 40% of the state run's time, so the gain benches use 12 ns
GAIN_STATE_STOP = 12e-9

# The oscillators' bias networks settle over about 100 ns. Three windows of a 60 ns run give their end values.
RAIL_STOP = 60e-9
# The tank and the coil are left free: the coil ties them to the rail, and any preset across it would drive a
# large current through it once the operating point is released
RUNNING_BLOCKS = ("xbias", "xvco", "xbuf", "xilfd")
RUNNING_NETS = ("div3_p", "div3_n")

# The bias lines into the oscillators are diode nodes, but they carry only 20 uA, so a preset draws little. The
# tail drains couple into them and move them by up to 6 mV once the oscillators run, which moves their currents.
BIAS_LINES = ("ib_vco", "ib_ilfd", "ib_buf", "vfine")
PASSIVE_MODELS = ("rppd", "cap_cmim", "r", "c")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The oscillators, ILFD and buffer draw about 13.6 mA from vdd18 when running at tt
RUNNING_RAIL_LOAD = 13.6e-3

BIAS_OUTPUTS = ("ib_vco", "ib_ilfd", "ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_cp", "ib_vwin", "ib_buf", "ib_ldo")


def bias(fine, used):
    """The bias block, with the outputs that no block of the deck takes sunk in diodes as a block would."""
    level = {0: "0", 1: "vdd"}
    code = " ".join(level[(fine >> index) & 1] for index in range(5))
    lines = [f"xbias vin vdd 0 {code} {' '.join(BIAS_OUTPUTS)} vref vmid vlo vhi vfine ready bias"]
    lines += [f"xsink_{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=0.5u" for name in BIAS_OUTPUTS if name not in used]
    # Start the operating point from the bandgap core's running levels, without which it failed in a mismatch sample
    lines += [".nodeset v(xbias.core_a)=0.8 v(xbias.core_b)=0.8 v(xbias.amp_out)=0.74 v(xbias.kick)=0"]
    return lines


def oscillator(codes, vco_en, vtune, sense=False):
    """VCO, coil and buffer with their loads, the ILFD and its first divider, on the real bias and regulator.

    The node names are those of the top level, with the blocks instantiated one by one so that vctrl can be
    set from the deck."""
    level = {0: "0", 1: "vdd"}
    band = " ".join(level[(codes.band >> index) & 1] for index in range(4))
    coarse = " ".join(level[(codes.trim >> (5 + index)) & 1] for index in range(2))
    used = ("ib_vco", "ib_ilfd", "ib_div1", "ib_buf", "ib_ldo")
    return "\n".join([
        supplies(),
        *bias(codes.trim & 31, used),
        f"xldo vin vdd 0 ib_ldo vref {'vdd18_out' if sense else 'vdd18'} pgood ldo",
        *(["* the rail's load current, read through a 0 V source", "vsense vdd18_out vdd18 0"] if sense else []),
        f"xvco vdd18 0 ib_vco {level[vco_en]} vtune {band} tank_p tank_n vco",
        "xcoil tank_p tank_n vdd18 0 tankcoil",
        "xbuf vdd18 0 ib_buf tank_p tank_n clk_p clk_n outbuf",
        f"xilfd vdd18 vdd 0 ib_ilfd tank_p tank_n {coarse} vfine div3_p div3_n ilfd",
        "xdiv1 vdd 0 ib_div1 div3_p div3_n div6_p div6_n div2",
        "* wiring as at the top level, and the second divider's input",
        "cw_tank_p tank_p 0 {15f*wire}",
        "cw_tank_n tank_n 0 {15f*wire}",
        "cw_div3_p div3_p 0 {5f*wire}",
        "cw_div3_n div3_n 0 {5f*wire}",
        "cw_div6_p div6_p 0 {25f*wire}",
        "cw_div6_n div6_n 0 {25f*wire}",
        "* vctrl preset to vmid through the loop filter, or held at the pump's side of the filter as the pump holds",
        "* it in lock. An ideal source on vctrl itself would short the varactor's RF current past C3 and R3.",
        *(["rpreset vmid vcp 2k", "xlpf vcp vtune 0 lpf"] if vtune is None else
          [f"vvtune vcp 0 {vtune:.4f}", "xlpf vcp vtune 0 lpf", f".ic v(vtune)={vtune:.4f} v(xlpf.nz)={vtune:.4f}"]),
        "* start-up kicks, 100 ps current pulses into the tank and the ring",
        "ikicktank tank_n tank_p pulse(0 1m 20p 20p 20p 100p 1)",
        "ikickring xilfd.ring1_n xilfd.ring1_p pulse(0 200u 20p 20p 20p 100p 1)",
        ".ic v(xdiv1.master_p)=1.2 v(xdiv1.master_n)=0.8"])


def ring_frequency(corner, trim):
    """Free-running ring frequency with the VCO tail off, read at the ILFD output."""
    body = oscillator(Codes(trim=trim), vco_en=0, vtune=None)
    waves, _ = simulate(corner, f"trim_{trim}", body, ["v(div3_p)", "v(div3_n)"], 5e-9, RING_STEP, top_level=False)
    ring = differential(waves["v(div3_p)"], waves["v(div3_n)"])
    hertz = frequency(waves["time"], ring, 0.0, start=2.5e-9)
    print(f"trim {trim:3d}: ring {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


@functools.cache
def vco_frequency(corner, band, trim, vtune=None):
    """Tank frequency in a band, with vctrl preset to vmid or set to vtune."""
    body = oscillator(Codes(band=band, trim=trim), vco_en=1, vtune=vtune)
    label = "mid" if vtune is None else f"{vtune * 1e3:.0f}mv"
    waves, _ = simulate(corner, f"band_{band}_{label}", body, ["v(tank_p)", "v(tank_n)"], 2.5e-9, VCO_STEP, top_level=False)
    tank = differential(waves["v(tank_p)"], waves["v(tank_n)"])
    hertz = frequency(waves["time"], tank, 0.0, start=1.0e-9)
    print(f"band {band:2d}, vctrl {label}: VCO {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


@dataclass(eq=False)
class RunningState:
    """Node voltages of the running oscillators, averaged over whole VCO cycles, and the extra rail load."""
    voltages: dict
    load: float


# Running states already found in this process, by corner, band, trim and vctrl
STATES = {}


def settled(windows):
    """The end value of a quantity that settles exponentially, from its averages over three equal windows."""
    first, second, third = windows
    change, last = second - first, third - second
    if change == 0 or last / change <= 0 or last / change >= 0.9:
        return third
    return third + last * (last / change) / (1 - last / change)


def held_nodes(devices):
    """Nodes of the running blocks that only resistors, capacitors and MOS gates touch.

    These hold their running charge on capacitors and draw little current when preset, so presetting them
    leaves the operating point's supply current close to that of the free circuit."""
    touched = {}
    for _, model, pins in devices:
        for index, node in enumerate(pins):
            if model in PASSIVE_MODELS or (model in MOS_MODELS and index == 1):
                touched.setdefault(node, True)
            else:
                touched[node] = False
    # Add the thermal node of every bipolar, whose self-heating falls by about 3 K once a pair switches
    thermal = {f"{path}.t" for path, model, _ in devices if model == "npn13g2" and path.split(".")[0] in RUNNING_BLOCKS}
    # Take every node of the bias block, whose filtered mirror lines follow the oscillators' coupling slowly
    bias = {node for node in touched if node.startswith("xbias.")}
    return sorted({node for node, quiet in touched.items()
                   if (quiet and (node.split(".")[0] in RUNNING_BLOCKS or node in RUNNING_NETS)) or node in BIAS_LINES}
                  | thermal | bias)


def running_state(corner, codes, stop=RAIL_STOP):
    """The state of the bias block, VCO, buffer and ring once their bias networks have taken up their running charge.

    The loads run from a source at the regulator's own output voltage for stop, so that only they move, and
    each node's average is carried to its end value from three windows. The rail's extra load is that end
    current less the current that the loads draw in an operating point with those nodes preset. A state already
    found in this process for the same band, trim and vctrl is reused."""
    key = (corner.name, codes.band, codes.trim, round(codes.vtune, 5), stop)
    if key not in STATES:
        STATES[key] = find_running_state(corner, codes, stop)
    return STATES[key]


def find_running_state(corner, codes, stop):
    body = oscillator(codes, vco_en=1, vtune=codes.vtune, sense=True)
    waves, _ = simulate(corner, "rail_rest", body, ["i(vsense)", "v(vdd18)"], 10e-12, 1e-12, top_level=False)
    volts = float(waves["v(vdd18)"][0])

    # Run the loads from a source at that voltage
    held = body.replace("vsense vdd18_out vdd18 0", f"vsense held vdd18 0\nvheld held 0 {volts:.5f}")
    devices = flatten("\n".join([read_netlist(str(corner.netlist)), held]), "")
    nodes = held_nodes(devices)
    saved = ["i(vsense)", "v(tank_p)", "v(tank_n)", *(f"v({node})" for node in nodes)]
    waves, _ = simulate(corner, "rail_running", held, saved, stop, 2 * VCO_STEP, top_level=False)
    time = waves["time"]
    tank = crossings(time, differential(waves["v(tank_p)"], waves["v(tank_n)"]), 0.0, "rise")

    # Average over whole VCO cycles in three windows
    bounds = []
    for index in range(3):
        inside = tank[(tank >= stop * (index + 1) / 4) & (tank <= stop * (index + 2) / 4)]
        if len(inside) < 20:
            raise SimulationError(f"the tank gave {len(inside)} rising crossings in window {index + 1} of the rail run")
        bounds.append((inside[0], inside[-1]))

    def average(name):
        values = []
        for low, high in bounds:
            window = (time >= low) & (time <= high)
            values.append(float(np.trapezoid(waves[name][window], time[window]) / (high - low)))
        return settled(values)

    voltages = {node: average(f"v({node})") for node in nodes}
    running = average("i(vsense)")

    # Draw the operating point with those nodes preset
    preset = "\n".join([body, *(f".ic v({node})={value:.5f}" for node, value in voltages.items())])
    waves, _ = simulate(corner, "rail_preset", preset, ["i(vsense)", "v(vdd18)"], 10e-12, 1e-12, top_level=False)
    rest = float(waves["i(vsense)"][0])
    load = running - rest
    if not -2e-3 <= load <= 5e-3:
        raise SimulationError(f"the rail's extra running load comes out at {load * 1e3:.3f} mA, outside -2 to 5 mA")
    print(f"vdd18 at {volts:.4f} V: {len(nodes)} oscillator nodes preset, load {rest * 1e3:.3f} mA in the operating "
          f"point, {running * 1e3:.3f} mA running, {load * 1e3:.3f} mA more", flush=True)
    return RunningState(voltages=voltages, load=load)


@functools.cache
def settled_frequency(corner, band, trim, vtune, state):
    """Tank frequency in a band with vctrl held through the filter, the oscillators started from a running state.

    The bias networks start at their running charge, so the 2.5 ns run reads the frequency that the loop sees
    rather than one that still drifts as those networks settle."""
    body = "\n".join([oscillator(Codes(band=band, trim=trim), vco_en=1, vtune=vtune),
                      "* oscillator nodes at their running averages",
                      *(f".ic v({node})={volts:.5f}" for node, volts in state.voltages.items()),
                      running_load("vdd18", state.load)])
    label = f"{vtune * 1e3:.0f}mv"
    waves, _ = simulate(corner, f"settled_{band}_{label}", body, ["v(tank_p)", "v(tank_n)"], 2.5e-9, VCO_STEP,
                        top_level=False)
    tank = differential(waves["v(tank_p)"], waves["v(tank_n)"])
    hertz = frequency(waves["time"], tank, 0.0, start=1.0e-9)
    print(f"band {band:2d}, vctrl {label}, running state: VCO {hertz / 1e9:.5f} GHz", flush=True)
    return hertz


def settled_gain(corner, band, trim, vtune, state, target=TARGET, probe=GAIN_PROBE):
    """The VCO's gain in the running state by a central difference about vtune, and the vctrl that meets the target.

    Both ends are rounded to 1 mV, so that a repeated voltage reuses its run."""
    low, high = round(vtune - probe, 3), round(vtune + probe, 3)
    below, above = (settled_frequency(corner, band, trim, volts, state) for volts in (low, high))
    gain = (above - below) / (high - low)
    if not np.isfinite(gain) or gain <= 0:
        raise SimulationError(f"the VCO does not tune between {low:.3f} and {high:.3f} V in its running state")
    lock = low + (target - below) / gain
    print(f"band {band}: settled Kvco {gain / 1e6:.1f} MHz/V over {low:.3f} to {high:.3f} V, {target / 1e9:.3f} GHz "
          f"at {lock:.4f} V in the running state", flush=True)
    return gain, lock


def successive_approximation(measure, width, target, rising):
    """Set bits from the top down, keeping each that leaves the frequency on the target's near side.

    rising says whether the frequency rises with the code. The search ends on the nearer of its last two codes."""
    code, seen = 0, {}
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        seen[trial] = measure(trial)
        if (seen[trial] <= target) == rising:
            code = trial
    if code not in seen:
        seen[code] = measure(code)
    last = [trial for trial in seen if trial in (code, code + 1)]
    if code + 1 < (1 << width) and code + 1 not in seen:
        seen[code + 1] = measure(code + 1)
        last.append(code + 1)
    best = min(last, key=lambda trial: abs(seen[trial] - target))
    return best, seen[best]


def trim_code(corner):
    """The ILFD trim search: the free-running ring aimed at eight times the reference."""
    code, hertz = successive_approximation(lambda trim: ring_frequency(corner, trim), 7, RING_TARGET, TRIM_RAISES)
    if code in (0, 127) and abs(hertz - RING_TARGET) > RING_TARGET / 200:
        raise SimulationError(f"calibration failure: the trim ends at code {code} with the ring at {hertz / 1e9:.4f} GHz")
    print(f"trim code {code}: ring {hertz / 1e9:.4f} GHz, {min(code, 127 - code)} codes from the end", flush=True)
    return code


def band_code(corner, trim):
    """The band search with vctrl preset to vmid, from the most significant bit down."""
    code, hertz = successive_approximation(lambda band: vco_frequency(corner, band, trim), 4, TARGET, BAND_RAISES)
    print(f"band {code}: {hertz / 1e9:.4f} GHz at vmid", flush=True)
    return code


def at_vmid(volts):
    """vctrl for a run: None, the preset to vmid, where the search probes vmid, so that the band search's run serves."""
    return None if volts == VMID else volts


def secant_lock(measure, target, start=VMID, steps=3, tolerance=5e6):
    """The vctrl at which measure(vctrl) meets the target, and the slope of the last two probes (Hz/V).

    The search starts at vmid and takes its second probe from the nominal gain, then closes by secant steps.
    Each probe is rounded to 1 mV, so that a repeated voltage reuses its run."""
    points = [(start, measure(start))]
    volts = round(float(np.clip(start + (target - points[0][1]) / NOMINAL_GAIN, *SEARCH_RANGE)), 3)
    if volts == start:
        volts = round(start + (PROBE_STEP if target > points[0][1] else -PROBE_STEP), 3)
    points.append((volts, measure(volts)))
    for _ in range(steps):
        (v_old, f_old), (v_new, f_new) = points[-2], points[-1]
        slope = (f_new - f_old) / (v_new - v_old) if v_new != v_old else math.nan
        if not np.isfinite(slope) or slope <= 0:
            raise SimulationError(f"the band does not tune between {v_old:.3f} and {v_new:.3f} V")
        if abs(f_new - target) < tolerance:
            break
        volts = round(float(np.clip(v_new + (target - f_new) / slope, *SEARCH_RANGE)), 3)

        # Stop against the end of the search range and extrapolate from there, so that the vwin rule can step
        if volts == v_new:
            break
        points.append((volts, measure(volts)))

    # Close on the last two probes
    (v_old, f_old), (v_new, f_new) = sorted(points[-2:])
    slope = (f_new - f_old) / (v_new - v_old) if v_new != v_old else math.nan
    if not np.isfinite(slope) or slope <= 0:
        raise SimulationError(f"the band does not tune between {v_old:.3f} and {v_new:.3f} V")
    return points[-1][0] + (target - points[-1][1]) / slope, slope


def control_voltage(corner, band, trim):
    """The vctrl that gives N x fref in the band, and the VCO gain there."""
    vtune, kvco = secant_lock(lambda volts: vco_frequency(corner, band, trim, at_vmid(volts)), TARGET)
    print(f"band {band}: vctrl {vtune:.4f} V for {TARGET / 1e9:.3f} GHz, Kvco {kvco / 1e6:.0f} MHz/V there", flush=True)
    return vtune, kvco


def pump_code(band):
    """The pump current code that the logic applies in a band, from the generated table."""
    return code_for_band(band)


def pump_current(corner, icp, volts):
    """Up and down currents of the pump into a forced output voltage, with the bias block feeding it."""
    level = {0: "0", 1: "vdd"}
    code = " ".join(level[(icp >> index) & 1] for index in range(3))
    currents = {}
    for name, switches in (("up", "vdd 0 0 vdd"), ("down", "0 vdd vdd 0")):
        body = "\n".join([
            supplies(clock_load=False),
            *bias(0, ("ib_cp",)),
            f"xpump vdd 0 ib_cp {switches} {code} 0 vmid out cpump",
            f"vout out 0 {volts:.4f}"])
        waves, _ = simulate(corner, f"pump_{name}_{icp}", body, ["i(vout)"], 2e-9, 20e-12, top_level=False)
        currents[name] = abs(waves["i(vout)"][-1])
    print(f"pump code {icp} at {volts:.3f} V: up {currents['up'] * 1e6:.1f} uA, "
          f"down {currents['down'] * 1e6:.1f} uA", flush=True)
    return currents["up"], currents["down"]


def band_edges(corner, band, trim):
    """Frequencies of a band at the two ends of the pump window."""
    return vco_frequency(corner, band, trim, 0.30), vco_frequency(corner, band, trim, 0.85)


def filter_values(corner):
    """R1, C1, C2, R3 and C3 of the loop filter as drawn in the corner's netlist, from one transient of four copies.

    Two copies hold DC across one resistor each. The other three ramp one node at 1 V/ns with the rest grounded,
    and the resistive current that the ramp also drives is taken off."""
    ramp = "pwl(0 0 1n 1)"
    body = "\n".join([
        "* R1 alone carries current: vcp and vtune at 1 V, nz at 0",
        "xr1 ra ra 0 lpf", "vr1 ra 0 1", "vr1nz xr1.nz 0 0",
        "* R3 alone: vcp and nz at 1 V, vtune at 0",
        "xr3 rb rbt 0 lpf", "vr3 rb 0 1", "vr3nz xr3.nz 0 1", "vr3t rbt 0 0",
        "* C1: nz ramps, vcp and vtune grounded",
        "xc1 0 0 0 lpf", "vc1 xc1.nz 0 " + ramp,
        "* C2: vcp ramps, nz and vtune grounded",
        "xc2 cb 0 0 lpf", "vc2 cb 0 " + ramp, "vc2nz xc2.nz 0 0",
        "* C3: vtune ramps, vcp grounded",
        "xc3 0 cc 0 lpf", "vc3 cc 0 " + ramp])
    saved = ["i(vr1nz)", "i(vr3t)", "i(vc1)", "i(vc2)", "i(vc3)"]
    waves, _ = simulate(corner, "filter_devices", body, saved, 1e-9, 10e-12, top_level=False)
    current = {name: abs(float(waves[f"i({name})"][-1])) for name in ("vr1nz", "vr3t", "vc1", "vc2", "vc3")}
    r1, r3 = 1 / current["vr1nz"], 1 / current["vr3t"]
    values = {"r1": r1, "r3": r3,
              "c1": (current["vc1"] - 1 / r1) / 1e9,
              "c2": (current["vc2"] - 1 / r1 - 1 / r3) / 1e9,
              "c3": (current["vc3"] - 1 / r3) / 1e9}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise SimulationError(f"the loop filter measures {values}, not a filter")
    print(f"loop filter: R1 {r1:.0f} ohm, C1 {values['c1'] * 1e12:.1f} pF, C2 {values['c2'] * 1e12:.3f} pF, "
          f"R3 {r3:.0f} ohm, C3 {values['c3'] * 1e12:.3f} pF", flush=True)
    return values


def rail_start(corner, load, stop, until):
    """A cold start, vin rising from 0 in 100 ns with vdd present, into the load lines given for vdd18.

    Returns the time at which pgood and the bias block's ready last rise before until, when both must be high, and
    the run's waves (v(pgood), v(ready) and v(vdd18))."""
    body = "\n".join([
        "vvin vin 0 pwl(0 0 100n {vin})", "vvdd vdd 0 {vdd}",
        *bias(0, ("ib_ldo",)),
        "xldo vin vdd 0 ib_ldo vref vdd18 pgood ldo",
        *load])
    waves, _ = simulate(corner, "rail_start", body, ["v(pgood)", "v(ready)", "v(vdd18)"], stop, 5e-9, top_level=False)
    time = waves["time"]
    if not time[0] < until <= time[-1] * (1 + 1e-12):
        raise SimulationError(f"the cold start is judged until {until * 1e6:.1f} us, beyond its run")

    # Take the last rise of each flag, since ready can drop again while vin and the rail come up
    moments = []
    early = time <= until
    for name in ("pgood", "ready"):
        flag = waves[f"v({name})"]
        rises = crossings(time[early], flag[early], corner.vdd / 2, "rise")
        if not len(rises) or np.interp(until, time, flag) < corner.vdd / 2:
            raise SimulationError(f"{name} is not high {until * 1e6:.1f} us after a cold start")
        moments.append(rises[-1])
    rail = float(np.interp(max(moments), time, waves["v(vdd18)"]))
    print(f"cold start: pgood at {moments[0] * 1e6:.3f} us, ready at {moments[1] * 1e6:.3f} us, vdd18 {rail:.3f} V "
          f"then", flush=True)
    return max(moments), waves


def calibrate(corner):
    trim = trim_code(corner)
    band = band_code(corner, trim)
    vtune, kvco = control_voltage(corner, band, trim)
    for _ in range(2):
        if 0.38 <= vtune <= 0.77:
            break
        step = 1 if (vtune > 0.77) == BAND_RAISES else -1
        print(f"vctrl {vtune:.3f} V is outside 0.38 to 0.77 V: band {band} steps by {step}", flush=True)
        band = int(np.clip(band + step, 0, 15))
        vtune, kvco = control_voltage(corner, band, trim)

    # Read the gain from runs that start in the running state at the calibrated vctrl
    state = running_state(corner, Codes(band=band, trim=trim, vtune=vtune))
    gain, lock = settled_gain(corner, band, trim, vtune, state)
    print(f"band {band}: Kvco {kvco / 1e6:.0f} MHz/V from the search's runs, {gain / 1e6:.0f} MHz/V in the running "
          f"state; lock {lock - vtune:+.4f} V from the calibrated vctrl there", flush=True)
    return Codes(band=band, trim=trim, icp=pump_code(band), vtune=vtune, kvco=gain)
