# txclk random and supply-induced jitter

import csv
import math
import re
import resource
from dataclasses import dataclass

import numpy as np

from benches.calibrate import bias, oscillator
from benches.edge_noise import (chain_run, crossing_noise, held_copy, leaf_devices, pfd_run, saved_nodes,
                                touching)
from benches.sim import FREF, ROOT, TARGET, VCO_STEP, SimulationError, run_control, simulate
from measure.edges import crossings, differential, frequency
from measure.netlist import read_netlist
from model.jitter import (BAND, edge_phase_density, edge_timing_density, fm_phase_noise, fourier_fit,
                          interpolate_density, locked_timing_density, output_phase_noise, pump_density, random_jitter,
                          supply_jitter, vco_phase_noise)
from model.loop import error_transfer

# Charge kicks for the impulse sensitivity, 10 fC in a 2 ps triangle, about 1.5% of the tank's charge swing
KICK_CHARGE = 10e-15
KICK_WIDTH = 2e-12
KICK_START = 1.5e-9
KICK_SPACING = 5
TANK_KICKS = 24
EMIT_KICKS = 12
HARMONICS = 6

# Steady current into the tail node either side, 5% of the tail, for the mean of its ISF
TAIL_STEP = 200e-6

# Bias points a cycle for the devices' noise
PHASES = 12

# Noise analyses, 10 points a decade from 1 kHz to 100 GHz
NOISE_SWEEP = "dec 10 1k 100g"

# Plotted offsets
OFFSETS = np.geomspace(BAND[0], BAND[1], 161)

# Supply ripple on vin
RIPPLE_VOLTS = 0.05
RIPPLE_HZ = 10e6

# Rail steps either side for the pushing runs
RAIL_PROBE = 0.01
PUSH_STOP = 2.5e-9
PUSH_FROM = 1.0e-9

# The reference input is not part of the macro and is taken as noiseless
REFERENCE_NOISE = 0.0

# Charge kicks into the ILFD's first ring node once the tank has settled from its own kicks, one every five ring
# cycles. The injection pulls the ring's phase back within two output edges, and 2 fC moves an edge by under 0.5 ps.
RING_KICK_CHARGE = 2e-15
RING_KICKS = 6
RING_SPACING = 5
RING_GAP = 1.0e-9
RING_HARMONICS = 2
RING_PERIOD = 3 / TARGET

# Ring noise deck: the first stage's output node with the pair's emitters left to their tails, and the nodes
# that hang off it through capacitors and resistors held at DC only
RING_NODE = "xilfd.ring1_p"
RING_FREE = ("xilfd.xs1.emitter", "xilfd.xs2.emitter")
RING_FLOATING = ("xilfd.xs1.gate_p", *(f"xilfd.xs1.varactor{index}_p" for index in range(1, 5)),
                 "xilfd.xs1.switch0_p", "xilfd.xs1.switch0_n", "xilfd.xs1.switch1_p", "xilfd.xs1.switch1_n")
# Three stages and two sides, each the first stage's output node a sixth of a cycle on
RING_NODES = 6

TANK_NODES = ("tank_p", "tank_n", "xvco.emit", "xvco.base_p", "xvco.base_n", "xvco.var_p", "xvco.var_n",
              "xvco.tail_gate", "xvco.tail_src", "xvco.vbase", "xvco.vrep", "xvco.vvar", "xvco.vsw", "vdd18")


@dataclass
class Sensitivity:
    """Impulse sensitivities (rad/C) of tank_p and the tail node, as Fourier coefficients over a cycle's fraction."""
    tank: np.ndarray
    emit: np.ndarray
    period: float
    bias: dict
    rail: float
    load: float
    clk_slope: float
    ring: np.ndarray = None
    ring_bias: dict = None
    drive: tuple = None


# Pure helpers

def triangle_pwl(times, charge, width):
    """A PWL current of one triangle of the given charge at each time."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in sorted(times):
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {amps:.6g}" for time, amps in points) + ")"


def kick_times(start, period, count, spacing):
    """One kick every `spacing` cycles, each 1/count of a cycle later in the cycle than the one before."""
    index = np.arange(count)
    return start + period * (spacing * index + index / count)


def phase_steps(edges, kicks, period, settle=1.5):
    """Phase (rad) that each kick adds and where in the cycle it lands (fraction after a rising edge).

    The edges on each side of a kick are fitted with one shared period and a step at the kick. Edges within
    `settle` cycles after a kick are left out while its amplitude disturbance dies away."""
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    steps, positions = [], []
    for index, kick in enumerate(kicks):
        previous = kicks[index - 1] if index else kick - 4 * period
        following = kicks[index + 1] if index + 1 < len(kicks) else kick + 4 * period
        before = edges[(edges > previous + settle * period) & (edges < kick)]
        after = edges[(edges > kick + settle * period) & (edges < following)]
        if len(before) < 2 or len(after) < 2:
            raise ValueError(f"kick {index} at {kick * 1e9:.3f} ns has {len(before)} edges before and "
                             f"{len(after)} after it")
        times = np.concatenate([before, after])
        count = np.round((times - before[0]) / period)
        design = np.column_stack([np.ones_like(times), count, np.r_[np.zeros(len(before)), np.ones(len(after))]])
        (_, fitted, shift), *_ = np.linalg.lstsq(design, times, rcond=None)
        steps.append(-2 * np.pi * shift / fitted)
        positions.append(((kick - before[-1]) / fitted) % 1.0)
    return np.array(steps), np.array(positions)


def ring_areas(ring_edges, tank_edges, kicks, phase_edges, ring_period, response=3, baseline=2):
    """Integrated phase (rad s) that each kick into the locked ring leaves at its output, and where it lands.

    Each output edge is placed in the tank's cycle, counted between the tank's own edges so that the tank's slow
    drift drops out. The injection pulls the ring back within a cycle or two, so the shifts of the first
    `response` edges after a kick from the `baseline` edges before it, summed and times 2 pi, give the area under
    the ring's phase response."""
    ring_edges, tank_edges = np.asarray(ring_edges, dtype=float), np.asarray(tank_edges, dtype=float)
    kicks, phase_edges = np.asarray(kicks, dtype=float), np.asarray(phase_edges, dtype=float)
    tank = tank_edges[(tank_edges > kicks[0] - (baseline + 2) * ring_period)]
    if len(tank) < 6:
        raise ValueError(f"{len(tank)} tank edges around the ring kicks")
    count = np.interp(ring_edges, tank, np.arange(len(tank)))
    inside = (ring_edges > tank[0]) & (ring_edges < tank[-1])
    ring_edges, place = ring_edges[inside], count[inside] % 1.0
    period = float(np.median(np.diff(tank)))
    areas, positions = [], []
    for number, kick in enumerate(kicks):
        before = np.flatnonzero(ring_edges < kick)[-baseline:]
        after = np.flatnonzero(ring_edges > kick)[:response]
        earlier = phase_edges[phase_edges < kick]
        if len(before) < baseline or len(after) < response or not len(earlier):
            raise ValueError(f"ring kick {number} at {kick * 1e9:.3f} ns has {len(before)} output edges before it "
                             f"and {len(after)} after it")
        if number + 1 < len(kicks) and ring_edges[after[-1]] > kicks[number + 1]:
            raise ValueError(f"ring kick {number + 1} comes within {response} output edges of kick {number}")
        rest = float(np.angle(np.mean(np.exp(2j * np.pi * place[before]))) / (2 * np.pi)) % 1.0
        shifts = ((place[after] - rest + 0.5) % 1.0 - 0.5) * period
        areas.append(-2 * np.pi * float(np.sum(shifts)))
        positions.append(((kick - earlier[-1]) / ring_period) % 1.0)
    return np.array(areas), np.array(positions)


# Netlist helpers

def device_line(block, name, nodes, rename):
    """A device line of a block file with new nodes, its sizes kept."""
    for line in (ROOT / "blocks" / f"{block}.sp").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == name:
            parameters = [token for token in tokens[1:] if "=" in token]
            model = [token for token in tokens[1:] if "=" not in token][len(nodes)]
            return " ".join([rename, *nodes, model, *parameters])
    raise SimulationError(f"{name} is not in blocks/{block}.sp")


def held(label, node, volts, sensed=True):
    """A node held at a voltage, with the current into the device read through an H source."""
    lines = [f"vh_{label} {label}_hold 0 {volts:.5f}"]
    if sensed:
        lines += [f"vs_{label} {label}_hold {node} 0", f"hs_{label} out_{label} 0 vs_{label} 1"]
    else:
        lines[0] = f"vh_{label} {node} 0 {volts:.5f}"
    return lines


def noise_commands(outputs, prefix):
    """Noise runs for each output, each written to PREFIX_OUTPUT.txt; plots come in pairs."""
    commands = []
    for index, output in enumerate(outputs):
        commands += [f"noise v({output}) vnin {NOISE_SWEEP}",
                     f"wrdata {prefix}_{output}.txt noise{2 * index + 1}.onoise_spectrum"]
    return commands


def read_density(corner, prefix, output):
    path = corner.folder / f"{prefix}_{output}.txt"
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, 1])):
        raise SimulationError(f"{path.name} does not hold a noise spectrum")
    return table[:, 0], table[:, 1] ** 2


# Transistor runs

def ilfd_instance(codes):
    level = {0: "0", 1: "vdd"}
    coarse = " ".join(level[(codes.trim >> (5 + index)) & 1] for index in range(2))
    return f"xilfd vdd18 vdd 0 ib_ilfd tank_p tank_n {coarse} vfine div3_p div3_n ilfd"


def ring_devices(corner, codes):
    devices = leaf_devices(read_netlist(str(corner.netlist)), [ilfd_instance(codes)])
    return touching(devices, [RING_NODE, *RING_FREE, *RING_FLOATING])


def sensitivity_run(corner, codes):
    """One transient with charge kicks into tank_p, the tail node and the ILFD's ring, at the lock point."""
    period = 1 / TARGET
    tank = kick_times(KICK_START, period, TANK_KICKS, KICK_SPACING)
    emit = kick_times(tank[-1] + KICK_SPACING * period, period, EMIT_KICKS, KICK_SPACING)
    ring = kick_times(emit[-1] + RING_GAP, RING_PERIOD, RING_KICKS, RING_SPACING)
    stop = ring[-1] + (RING_SPACING + 1) * RING_PERIOD
    body = "\n".join([
        oscillator(codes, vco_en=1, vtune=codes.vtune, sense=True),
        "* charge kicks",
        f"ikick_tank 0 tank_p {triangle_pwl(tank, KICK_CHARGE, KICK_WIDTH)}",
        f"ikick_emit 0 xvco.emit {triangle_pwl(emit, KICK_CHARGE, KICK_WIDTH)}",
        f"ikick_ring 0 {RING_NODE} {triangle_pwl(ring, RING_KICK_CHARGE, KICK_WIDTH)}"])
    ring_nodes = saved_nodes(ring_devices(corner, codes), ["xilfd.ring1_n", "div3_p", "div3_n"])
    saved = sorted({*(f"v({node})" for node in [*TANK_NODES, *ring_nodes]), "v(clk_p)", "v(clk_n)", "i(vsense)"})
    waves, _ = simulate(corner, "isf", body, saved, stop, VCO_STEP, top_level=False)
    time = waves["time"]
    edges = crossings(time, differential(waves["v(tank_p)"], waves["v(tank_n)"]), 0.0, "rise")
    period = float(np.median(np.diff(edges[edges > KICK_START - 6 * period])))

    # Sensitivity of each node in rad/C
    coefficients = {}
    for name, kicks in (("tank", tank), ("emit", emit)):
        order = HARMONICS if name == "tank" else min(HARMONICS, (len(kicks) - 1) // 2)
        try:
            steps, positions = phase_steps(edges[edges < emit[-1] + RING_GAP], kicks, period)
            values = steps / KICK_CHARGE
            coefficients[name] = fourier_fit(positions, values, order)
        except ValueError as error:
            raise SimulationError(f"the {name} kicks can't be read: {error}") from None
        spread = np.max(np.abs(values))
        print(f"sensitivity of {name}: largest {spread * KICK_CHARGE * 1e3:.2f} mrad for {KICK_CHARGE * 1e15:.0f} fC, "
              f"mean {coefficients[name][0] * KICK_CHARGE * 1e3:+.3f} mrad", flush=True)

    # Phase area of the locked ring in rad/A, against the ring's own cycle
    ring_phase = crossings(time, differential(waves["v(xilfd.ring1_p)"], waves["v(xilfd.ring1_n)"]), 0.0, "rise")
    output = crossings(time, differential(waves["v(div3_p)"], waves["v(div3_n)"]), 0.0, "rise")
    try:
        areas, positions = ring_areas(output, edges, ring, ring_phase, RING_PERIOD)
        ring_coefficients = fourier_fit(positions, areas / RING_KICK_CHARGE, RING_HARMONICS)
    except ValueError as error:
        raise SimulationError(f"the ring kicks can't be read: {error}") from None
    print(f"ILFD ring: phase area {np.min(areas) * 1e15:+.3f} to {np.max(areas) * 1e15:+.3f} rad fs for "
          f"{RING_KICK_CHARGE * 1e15:.0f} fC, mean {ring_coefficients[0] * RING_KICK_CHARGE * 1e15:+.3f} rad fs",
          flush=True)

    # Node voltages at each phase point, averaged over the three cycles before the first kick
    starts = edges[edges < KICK_START - period][-3:]
    if len(starts) < 3:
        raise SimulationError("the tank gave too few rising edges before the kicks")
    points = np.arange(PHASES) / PHASES
    bias_points = {}
    for node in TANK_NODES:
        values = waves[f"v({node})"]
        samples = [np.interp(start + points * period, time, values) for start in starts]
        bias_points[node] = np.mean(samples, axis=0)
    window = (time > starts[0]) & (time < starts[-1] + period)
    load = float(np.mean(waves["i(vsense)"][window]))

    # Ring voltages at each phase point of its cycle, over the three cycles before its first kick
    ring_starts = ring_phase[ring_phase < ring[0] - RING_PERIOD][-3:]
    if len(ring_starts) < 3:
        raise SimulationError("the ring gave too few rising edges before its kicks")
    ring_bias = {node: np.mean([np.interp(start + points * RING_PERIOD, time, waves[f"v({node})"])
                                for start in ring_starts], axis=0) for node in ring_nodes}
    between = (time > ring_starts[0]) & (time < ring[0])
    drive_p = waves["v(div3_p)"][between]
    drive = (float(np.mean(drive_p)), float((np.max(drive_p) - np.min(drive_p)) / 2))

    # Output slope at the buffer's crossing
    clk = differential(waves["v(clk_p)"], waves["v(clk_n)"])
    rising = np.flatnonzero((clk[:-1] < 0) & (clk[1:] >= 0) & window[:-1])
    slope = float(np.median((clk[rising + 1] - clk[rising]) / (time[rising + 1] - time[rising])))
    print(f"tank at {1 / period / 1e9:.4f} GHz, rail {np.mean(bias_points['vdd18']):.4f} V at {load * 1e3:.2f} mA, "
          f"clock slope {slope / 1e9:.1f} mV/ps; ILFD output {drive[0]:.3f} V, {drive[1] * 1e3:.0f} mV a side",
          flush=True)
    return Sensitivity(tank=coefficients["tank"], emit=coefficients["emit"], period=period, bias=bias_points,
                       rail=float(np.mean(bias_points["vdd18"])), load=load, clk_slope=slope,
                       ring=ring_coefficients, ring_bias=ring_bias, drive=drive)


def ring_deck(corner, codes, isf):
    """The ring's first output node at each point of its cycle: its noise current (A^2/Hz) by point."""
    devices = ring_devices(corner, codes)
    lines = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    names = []
    for index in range(PHASES):
        volts = {node: float(values[index]) for node, values in isf.ring_bias.items()}
        copy, outputs = held_copy(f"r{index}", devices, volts, (RING_NODE,), RING_FREE, RING_FLOATING)
        lines += [f"* ring at point {index}", *copy]
        names.append(outputs[RING_NODE])
    run_control(corner, "noise_ring", "\n".join(lines), noise_commands([f"out_{name}" for name in names], "ring"))
    return [read_density(corner, "ring", f"out_{name}") for name in names]


def tank_deck(corner, codes, isf, tail_current):
    """Devices of the VCO held at the cycle's bias points, the coil and switches at the mean, and the varactor bias."""
    points = isf.bias
    mean = {node: float(np.mean(values)) for node, values in points.items()}
    level = {0: 0.0, 1: corner.vdd}
    lines = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    outputs = {"pair": [], "varactor": []}

    # Pair and varactors at each point of the cycle. The pair shares the tail current at its bases' voltages,
    # and a large capacitor grounds the emitters for noise. Held at the run's emitter voltage instead, the
    # bipolars see the drop across their emitter and base resistances as Vbe and run away at ss_hot.
    for index in range(PHASES):
        emitter = f"q{index}_e"
        lines += [f"itail{index} {emitter} 0 dc {tail_current:.5e}", f"ctail{index} {emitter} 0 1"]
        for side in ("p", "n"):
            label = f"q{side}{index}"
            lines += held(label, f"{label}_c", points[f"tank_{side}"][index])
            lines += held(f"{label}b", f"{label}_b", points[f"xvco.base_{side}"][index], sensed=False)
            lines.append(device_line("vco", f"xq{side}", [f"{label}_c", f"{label}_b", emitter, "0"], f"x{label}"))
            outputs["pair"].append(f"out_{label}")
            label = f"v{side}{index}"
            lines += held(label, f"{label}_g", points[f"xvco.var_{side}"][index])
            lines += held(f"{label}t", f"{label}_t", codes.vtune, sensed=False)
            lines.append(device_line("vco", f"xmv{side}", [f"{label}_t", f"{label}_g", f"{label}_t", "0"], f"x{label}"))
            outputs["varactor"].append(f"out_{label}")

    # Coil halves against a held tank
    lines += held("coilp", "coil_p", mean["tank_p"]) + held("coiln", "coil_n", mean["tank_n"])
    lines += held("coilct", "coil_ct", mean["vdd18"], sensed=False)
    lines.append("xcoil coil_p coil_n coil_ct 0 tankcoil")

    # Band switches with their capacitors and bias resistors against a held tank
    lines += held("band", "sw_tank_p", mean["tank_p"]) + held("bandn", "sw_tank_n", mean["tank_n"], sensed=False)
    lines += held("bandsw", "sw_vsw", mean["xvco.vsw"], sensed=False)
    for bit in range(4):
        lines += held(f"gate{bit}", f"sw_gate{bit}", level[(codes.band >> bit) & 1], sensed=False)
        for side in ("p", "n"):
            lines.append(device_line("vco", f"xcb{bit}{side}", [f"sw_tank_{side}", f"sw{bit}_{side}"],
                                     f"xcb{bit}{side}"))
            lines.append(device_line("vco", f"xrb{bit}{side}", ["sw_vsw", f"sw{bit}_{side}", "0"], f"xrb{bit}{side}"))
        lines.append(device_line("vco", f"xmb{bit}", [f"sw{bit}_p", f"sw_gate{bit}", f"sw{bit}_n", "0"], f"xmb{bit}"))

    # Varactor bias: the ladder, its taps and the varactor gates' resistors, with the tank held at the rail
    lines += held("fmrail", "fm_rail", mean["vdd18"], sensed=False)
    lines += held("fmtune", "fm_tune", codes.vtune, sensed=False)
    for side in ("p", "n"):
        lines += held(f"fmbase{side}", f"fm_base_{side}", mean[f"xvco.base_{side}"], sensed=False)
    ladder = ["fm_rail", "fm_vbase", "fm_vrep", "fm_vvar", "fm_vsw", "0"]
    for step in range(5):
        lines.append(device_line("vco", f"xrl{step + 1}", [ladder[step], ladder[step + 1], "0"], f"xrl{step + 1}"))
    for step, node in enumerate(ladder[1:5]):
        lines.append(device_line("vco", f"xcd{step + 1}", [node, "0"], f"xcd{step + 1}"))
    for side in ("p", "n"):
        lines.append(device_line("vco", f"xrb{side}", ["fm_vbase", f"fm_base_{side}", "0"], f"xfmrb{side}"))
        lines.append(device_line("vco", f"xcv{side}", ["fm_rail", f"fm_var_{side}"], f"xfmcv{side}"))
        lines.append(device_line("vco", f"xrv{side}", ["fm_vvar", f"fm_var_{side}", "0"], f"xfmrv{side}"))
        lines.append(device_line("vco", f"xmv{side}", ["fm_tune", f"fm_var_{side}", "fm_tune", "0"], f"xfmmv{side}"))
    lines.append("bfm out_fm 0 v=(v(fm_var_p)+v(fm_var_n))/2")
    names = [name[4:] for name in outputs["pair"] + outputs["varactor"]] + ["coilp", "coiln", "band", "fm"]
    run_control(corner, "noise_tank", "\n".join(lines), noise_commands([f"out_{name}" for name in names], "tank"))
    return {name: read_density(corner, "tank", f"out_{name}") for name in names}


def supply_deck(corner, codes, isf, pump_code):
    """Regulator, bias, the VCO's tail line, the pump, the filter and the buffer; noise and the rejection."""
    mean = {node: float(np.mean(values)) for node, values in isf.bias.items()}
    level = {0: "0", 1: "vdd"}
    code = " ".join(level[(pump_code >> index) & 1] for index in range(3))
    lines = [
        "vvin vin 0 dc {vin} ac 1", "vvdd vdd 0 {vdd}", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
        *bias(codes.trim & 31, ("ib_vco", "ib_cp", "ib_ldo", "ib_buf")),
        "* regulator at the oscillators' running current",
        "xldo vin vdd 0 ib_ldo vref vdd18 pgood ldo",
        f"iload vdd18 0 dc {isf.load:.5e}",
        "* the VCO's tail line from the bias block, the tail drain held at its mean",
        device_line("vco", "xmref", ["ib_vco", "ib_vco", "tl_ref", "0"], "xtlref"),
        *held("tlrep", "tl_rep", mean["xvco.vrep"], sensed=False),
        device_line("vco", "xmrep", ["tl_ref", "tl_rep", "0", "0"], "xtlrep"),
        device_line("vco", "xrtf", ["ib_vco", "tl_gate", "0"], "xtlrtf"),
        device_line("vco", "xctf", ["tl_gate", "0"], "xtlctf"),
        *held("tail", "tl_drain", mean["xvco.emit"]),
        device_line("vco", "xmtail", ["tl_drain", "tl_gate", "tl_src", "0"], "xtltail"),
        device_line("vco", "xmen", ["tl_src", "vdd", "0", "0"], "xtlen"),
        "* pump at the lock point, its steering gates driven from sources",
        "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0",
        f"xpump vdd 0 ib_cp up upb dn dnb {code} 0 vmid pump_out cpump",
        *held("pump", "pump_out", codes.vtune),
        "* loop filter, vcp held by a noiseless conductance",
        f"vfbias f_bias 0 {codes.vtune:.5f}",
        "gfbias f_cp f_bias f_cp f_bias 1n",
        "xlpf f_cp f_tune 0 lpf",
        "bfilter out_filter 0 v=v(f_tune)",
        "* buffer with its inputs balanced, on a quiet rail",
        f"vbrail b_rail 0 {isf.rail:.5f}",
        f"vbin b_in 0 {mean['tank_p']:.5f}",
        "xbuf b_rail 0 ib_buf b_in b_in b_out_p b_out_n outbuf",
        "cb_p b_out_p 0 100f", "cb_n b_out_n 0 100f",
        "bbuffer out_buffer 0 v=v(b_out_p)-v(b_out_n)",
        "brail out_rail 0 v=v(vdd18)"]
    trough = corner.vin - RIPPLE_VOLTS

    def state(up, down):
        on = {True: ("vdd", "0"), False: ("0", "vdd")}
        values = {"vup": on[up][0], "vupb": on[up][1], "vdn": on[down][0], "vdnb": on[down][1]}
        return [f"alter {source} dc = {corner.vdd if value == 'vdd' else 0}" for source, value in values.items()]

    commands = ["op", "print v(vdd18) i(vs_tail) i(vs_pump)", "let tail = i(vs_tail)",
                "echo \"tail current $&tail\""]
    commands += noise_commands(["out_rail", "out_tail", "out_filter", "out_buffer"], "supply")
    for name, plot, up, down in (("on", 9, True, True), ("off", 11, False, False), ("up", 13, True, False),
                                 ("down", 15, False, True)):
        commands += state(up, down) + [f"noise v(out_pump) vnin {NOISE_SWEEP}",
                                       f"wrdata supply_pump_{name}.txt noise{plot}.onoise_spectrum"]
    commands += [f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}", "wrdata supply_rejection.txt vm(vdd18)",
                 f"alter vvin dc = {trough:.4f}", f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
                 "wrdata supply_rejection_trough.txt vm(vdd18)"]
    run_control(corner, "noise_supply", "\n".join(lines), commands)
    densities = {name: read_density(corner, "supply", f"out_{name}") for name in ("rail", "tail", "filter", "buffer")}
    for name in ("on", "off", "up", "down"):
        densities[f"pump_{name}"] = read_density(corner, "supply", f"pump_{name}")
    rejection = {}
    for name, volts in (("nominal", corner.vin), ("trough", trough)):
        table = np.loadtxt(corner.folder / f"supply_rejection{'' if name == 'nominal' else '_trough'}.txt")
        rejection[name] = (volts, float(np.atleast_2d(table)[0, 1]))
    found = re.search(r"^tail current (\S+)", (corner.folder / "noise_supply.log").read_text(), re.MULTILINE)
    tail = float(found.group(1)) if found else math.nan
    if not 1e-3 < tail < 10e-3:
        raise SimulationError(f"the VCO's tail current reads {tail} A in noise_supply.log")
    return densities, rejection, tail


def ideal_rail(codes, volts, extra=()):
    """The oscillator deck at the lock point with vdd18 from an ideal source."""
    lines = [line for line in oscillator(codes, vco_en=1, vtune=codes.vtune, sense=True).splitlines()
             if not line.startswith(("xldo ", "vsense "))]
    return "\n".join([*lines, f"vrail vdd18 0 {volts:.5f}", "xsink_ib_ldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=0.5u",
                      *extra])


def tail_sensitivity(corner, codes, isf):
    """The mean ISF of the tail node (rad/C), from the frequency with a steady current added and taken there."""
    hertz = {}
    for sign in (-1, 1):
        label = "plus" if sign > 0 else "minus"
        body = ideal_rail(codes, isf.rail, [f"itailstep 0 xvco.emit dc {sign * TAIL_STEP:.4e}"])
        waves, _ = simulate(corner, f"tail_{label}", body, ["v(tank_p)", "v(tank_n)"], PUSH_STOP, VCO_STEP,
                            top_level=False)
        tank = differential(waves["v(tank_p)"], waves["v(tank_n)"])
        hertz[sign] = frequency(waves["time"], tank, 0.0, start=PUSH_FROM)
        print(f"{sign * TAIL_STEP * 1e6:+.0f} uA into the tail node: VCO {hertz[sign] / 1e9:.5f} GHz", flush=True)
    return 2 * np.pi * (hertz[1] - hertz[-1]) / (2 * TAIL_STEP)


def pushing_runs(corner, codes, isf):
    """VCO frequency and the buffer's and ILFD's delays at the rail plus and minus a step, from an ideal rail."""
    results = {}
    for sign in (-1, 1):
        volts = isf.rail + sign * RAIL_PROBE
        body = ideal_rail(codes, volts)
        label = "plus" if sign > 0 else "minus"
        saved = ["v(tank_p)", "v(tank_n)", "v(div3_p)", "v(div3_n)", "v(clk_p)", "v(clk_n)"]
        waves, _ = simulate(corner, f"push_{label}", body, saved, PUSH_STOP, VCO_STEP, top_level=False)
        time = waves["time"]
        tank = differential(waves["v(tank_p)"], waves["v(tank_n)"])
        hertz = frequency(time, tank, 0.0, start=PUSH_FROM)
        tank_edges = crossings(time, tank, 0.0, "rise")
        tank_edges = tank_edges[tank_edges > PUSH_FROM]
        delays = {}
        for name, (p, n) in (("buffer", ("v(clk_p)", "v(clk_n)")), ("ilfd", ("v(div3_p)", "v(div3_n)"))):
            edges = crossings(time, differential(waves[p], waves[n]), 0.0, "rise")
            edges = edges[(edges > tank_edges[0]) & (edges < tank_edges[-1])]
            if len(edges) < 3:
                raise SimulationError(f"push_{label}: {len(edges)} {name} edges after {PUSH_FROM * 1e9:.1f} ns")
            before = tank_edges[np.searchsorted(tank_edges, edges) - 1]
            delays[name] = float(np.mean(edges - before))
        results[sign] = (volts, hertz, delays)
        print(f"rail {volts:.4f} V: VCO {hertz / 1e9:.5f} GHz, buffer delay {delays['buffer'] * 1e12:.3f} ps, "
              f"ILFD delay {delays['ilfd'] * 1e12:.3f} ps", flush=True)
    span = results[1][0] - results[-1][0]
    pushing = (results[1][1] - results[-1][1]) / span
    delay_pushing = {name: (results[1][2][name] - results[-1][2][name]) / span for name in ("buffer", "ilfd")}
    return pushing, delay_pushing


# Estimates

def estimate(corner, codes, parameters):
    """Random and supply-induced jitter (ps) at a lock point, printing the pieces."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    isf = sensitivity_run(corner, codes)
    # Slow noise on the tail node reaches the phase through its mean ISF, which includes amplitude effects that
    # outlast the kicks' fit windows, so take it from a steady current instead
    steady = tail_sensitivity(corner, codes, isf)
    print(f"tail node ISF mean: {isf.emit[0]:.3e} rad/C from the kicks, {steady:.3e} rad/C from the steady current; "
          f"the steady value is used", flush=True)
    isf.emit[0] = steady
    supply, rejection, tail_current = supply_deck(corner, codes, isf, codes.icp)
    tank = tank_deck(corner, codes, isf, tail_current)
    ring = ring_deck(corner, codes, isf)
    feedback = feedback_sources(corner, codes, isf)
    overlap = feedback.pop("overlap")
    pushing, delay_pushing = pushing_runs(corner, codes, isf)
    rj = random_estimate(corner, parameters, isf, tank, supply, pushing, ring, feedback, overlap)
    sij = supply_estimate(corner, parameters, rejection, pushing, delay_pushing)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"jitter estimate: {seconds:.0f} s of simulator CPU", flush=True)
    return rj, sij


def feedback_sources(corner, codes, isf):
    """The PFD's overlap, and each feedback block's crossings as per-edge white variance and slow density."""
    overlap, pfd_crossings, pfd_devices = pfd_run(corner, codes)
    chain_crossings, chain_devices = chain_run(corner, codes, isf.drive)
    blocks = {"overlap": overlap}
    for label, found, devices in (("pfd", pfd_crossings, pfd_devices), ("chain", chain_crossings, chain_devices)):
        for crossing, (variance, frequencies, slow) in zip(found, crossing_noise(corner, label, found, devices)):
            print(f"  {crossing.block:<21} {' '.join(crossing.nodes):<28} {crossing.slope / 1e9:7.2f} mV/ps, "
                  f"window {crossing.window * 1e12:5.1f} ps, white {math.sqrt(variance) * 1e15:6.2f} fs rms an edge",
                  flush=True)
            total = blocks.setdefault(crossing.block, [0.0, frequencies, 0.0])
            total[0] += variance
            total[2] = total[2] + slow
    return blocks


def densities_at(tables, offsets, carrier):
    """Each table's density at the offsets, stacked, and near the carrier."""
    low = np.array([interpolate_density(*table, offsets) for table in tables])
    return low, np.array([float(interpolate_density(*table, carrier)) for table in tables])


def random_estimate(corner, parameters, isf, tank, supply, pushing, ring, feedback, overlap):
    """Random jitter (ps rms) from 10 kHz to 100 MHz, by source; writes phase_noise.csv."""
    kvco = parameters.kvco
    grid = np.geomspace(1e3, 1e9, 2401)

    def at(table, where):
        return interpolate_density(*table, where)

    def cyclic(prefix):
        return {side: densities_at([tank[f"{prefix}{side}{index}"] for index in range(PHASES)], grid, TARGET)
                for side in ("p", "n")}

    def stationary(table):
        return at(table, grid), float(at(table, TARGET))

    # Free-running VCO, by device group
    vco = vco_phase_noise(isf.tank, isf.emit, pair=cyclic("q"), varactors=cyclic("v"),
                          varactor_bias=at(tank["fm"], grid), switches=stationary(tank["band"]),
                          coil={"p": stationary(tank["coilp"]), "n": stationary(tank["coiln"])},
                          tail_line=stationary(supply["tail"]), kvco=kvco, offsets=grid)

    # Sources outside the VCO, each as the density that its shaping takes. The pump is weighted by the time that
    # the PFD holds each of its states in a reference cycle.
    pump = pump_density(overlap.both, overlap.up_only, overlap.down_only, at(supply["pump_on"], grid),
                        at(supply["pump_up"], grid), at(supply["pump_down"], grid), at(supply["pump_off"], grid), FREF)
    densities = {name: (values, "vco") for name, values in vco.items()}
    densities["pump"] = pump, "pump"
    densities["filter resistors"] = fm_phase_noise(kvco, at(supply["filter"], grid), grid), "vco"
    densities["regulator and bias reference"] = fm_phase_noise(pushing, at(supply["rail"], grid), grid), "vco"

    # Feedback path: timing noise of each feedback edge as phase noise at the reference
    low, carrier = densities_at(ring, grid, TARGET / 3)
    ring_timing = locked_timing_density(isf.ring, low, carrier, grid, RING_PERIOD, RING_NODES)
    densities["ILFD"] = (2 * np.pi * FREF) ** 2 * ring_timing, "ref"
    for name in ("dividers", "converter", "PFD and pump drivers"):
        variance, frequencies, slow = feedback[name]
        slow_here = np.interp(np.log(grid), np.log(frequencies), slow)
        densities[name] = edge_phase_density(variance, slow_here, FREF), "ref"
    if REFERENCE_NOISE:
        densities["reference"] = REFERENCE_NOISE, "ref"

    # Buffer: the edges move with its output noise over the crossing slope, after the loop
    buffer_phase = (2 * np.pi * TARGET) ** 2 * edge_timing_density(*supply["buffer"], isf.clk_slope, TARGET, grid)
    total, parts = random_jitter(parameters, densities, grid, {"output buffer": buffer_phase}, BAND)

    # Report
    print("random jitter: an estimate from impulse sensitivities and the .noise of each device at its bias points; "
          "ngspice's devices are silent in a transient")
    print("reference input: taken as noiseless (the reference source is not part of the macro)")
    print("ILFD: phase areas of charge kicks into the locked ring and the .noise of its devices at 12 points of "
          "its cycle")
    for name in ("dividers", "converter", "PFD and pump drivers"):
        print(f"{name}: .noise of the devices at each timed crossing, {math.sqrt(feedback[name][0]) * 1e15:.1f} fs "
              f"rms of white timing noise an edge")
    print(f"output buffer: its differential output noise over the {isf.clk_slope / 1e9:.1f} mV/ps crossing slope")
    print(f"VCO pushing from vdd18 {pushing / 1e6:.1f} MHz/V; pump noise weighted by the PFD's states: both on "
          f"{overlap.both * 1e12:.0f} ps, up alone {overlap.up_only * 1e12:.0f} ps, dn alone "
          f"{overlap.down_only * 1e12:.0f} ps a cycle")
    free = sum(vco.values())
    for offset in (100e3, 1e6, 10e6):
        value = float(np.interp(offset, grid, free))
        print(f"free-running VCO at {offset / 1e6:g} MHz: {10 * math.log10(value / 2):.1f} dBc/Hz")
    for name, value in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"  {name:<26} {value * 1e12:7.4f} ps rms, {100 * value ** 2 / total ** 2:5.1f}% of the variance")
    print(f"random jitter {total * 1e12:.4f} ps rms", flush=True)

    # Phase noise at the output by source, for the plot
    table = {"frequency_hz": OFFSETS, **output_phase_noise(parameters, densities, grid, OFFSETS)}
    table["output buffer"] = np.interp(OFFSETS, grid, buffer_phase)
    table["free-running VCO"] = np.interp(OFFSETS, grid, free)
    with open(corner.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(table))
        writer.writerows([f"{value:.6e}" for value in row] for row in zip(*table.values()))
    print("phase noise by source (rad^2/Hz, one-sided) written to phase_noise.csv")

    return total * 1e12


def supply_estimate(corner, parameters, rejection, pushing, delay_pushing):
    """Peak jitter (ps) from the ripple on vin, through the regulator, the VCO's pushing and the loop."""
    gains = {name: gain for name, (_, gain) in rejection.items()}
    for name, (volts, gain) in rejection.items():
        print(f"regulator at vin {volts:.3f} V: vdd18/vin {gain:.4f} at {RIPPLE_HZ / 1e6:g} MHz, "
              f"rejection {-20 * math.log10(gain):.1f} dB")
    worst = max(gains.values()) if corner.name == "ss_hot" else gains["nominal"]
    ripple = RIPPLE_VOLTS * worst
    sij, parts = supply_jitter(parameters, RIPPLE_HZ, ripple, pushing, delay_pushing)
    print(f"ripple on vdd18 {ripple * 1e3:.3f} mV peak; VCO deviation {abs(pushing) * ripple / 1e3:.1f} kHz; error "
          f"transfer {float(error_transfer(parameters, RIPPLE_HZ)):.3f} at {RIPPLE_HZ / 1e6:g} MHz")
    print(f"supply jitter: VCO {parts['VCO'] * 1e12:.4f} ps; buffer delay {delay_pushing['buffer'] * 1e9:+.4f} ps/mV, "
          f"{parts['buffer'] * 1e12:.4f} ps; ILFD delay {delay_pushing['ilfd'] * 1e9:+.4f} ps/mV through the closed "
          f"loop, {parts['ILFD'] * 1e12:.4f} ps")
    print(f"supply-induced jitter {sij * 1e12:.4f} ps peak", flush=True)
    return sij * 1e12
