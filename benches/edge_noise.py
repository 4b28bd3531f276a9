# Feedback path noise

import math
from dataclasses import dataclass, field

import numpy as np

from benches.calibrate import bias
from benches.sim import FREF, TARGET, SimulationError, run_control, simulate
from measure.edges import crossings, differential
from measure.netlist import KIT_DEVICES, _definitions, _element, _logical_lines, _node, read_netlist
from model.jitter import crossing_timing

# Noise and admittance sweep of the crossing decks
CROSSING_SWEEP = "dec 5 1k 100g"

# Clean drive of the first divider, 4 GHz through the ILFD's output impedance (250 fF coupling near 160 ohm)
DRIVE_OHMS = 160
CHAIN_STOP = 12e-9
CHAIN_STEP = 1 / (TARGET / 3) / 50

# PFD and pump run, edges in phase as in the pfd bench
PFD_STOP = 6.6e-9
PFD_STEP = 4e-12

# A signal's own crossing may read a little after the target edge, which was read at mid-rail
TARGET_TOLERANCE = 5e-12

# DC hold that leaves a node free above 1 Hz
FLOATING_HENRY = 1e6

# Timed crossings of a feedback edge. Each is (block, signal nodes), a CML crossing by its two nodes.
CHAIN_CROSSINGS = (
    ("dividers", ("xdiv1.pre_p", "xdiv1.pre_n")), ("dividers", ("div6_p", "div6_n")),
    ("dividers", ("xdiv2.pre_p", "xdiv2.pre_n")), ("dividers", ("div12_p", "div12_n")),
    ("dividers", ("xdiv3.pre_p", "xdiv3.pre_n")), ("dividers", ("div24_p", "div24_n")),
    ("converter", ("xc2c.amp_n", "xc2c.amp_p")), ("converter", ("xc2c.bias_n",)),
    ("converter", ("xc2c.first_p",)), ("converter", ("xc2c.second_n",)), ("converter", ("fb",)))
DOWN_PATH = ("xpfd.fbi", "xpfd.fbb", "xpfd.xffb.setb", "xpfd.qdn", "xpfd.dni", "xpfd.dnbi", "dnb", "xcp.gdo")
UP_PATH = ("xpfd.refi", "xpfd.refb", "xpfd.xfref.setb", "xpfd.qup", "xpfd.upi", "up", "xcp.guo")


@dataclass
class Crossing:
    """One timed crossing: its block, nodes, time, slope (V/s), window (s) and every node's voltage there."""
    block: str
    nodes: tuple
    time: float
    slope: float
    window: float
    volts: dict = field(default_factory=dict)


@dataclass
class Overlap:
    both: float
    up_only: float
    down_only: float
    up_width: float
    down_width: float


# Netlist helpers

def leaf_devices(text, instances):
    """Leaf devices under the instance lines as (path, nodes, line tail), nodes named as ngspice saves them.

    The tail holds the model name of an instance and every parameter, so that a device can be copied."""
    subckts, _, global_nodes = _definitions(_logical_lines(text.lower(), False))
    devices = []

    def expand(tokens, path, node_map, parents):
        name = tokens[0]
        model, raw = _element(tokens)
        if model is None:
            return
        nodes = [_node(node, path, node_map, global_nodes) for node in raw]
        if name[0] == "x" and model not in KIT_DEVICES and model in subckts:
            if model in parents:
                raise SimulationError(f"{path + name}: subcircuit {model} instantiates itself")
            definition = subckts[model]
            if len(nodes) != len(definition["ports"]):
                raise SimulationError(f"{path + name}: {len(nodes)} nodes for the ports of {model}")
            child = dict(zip(definition["ports"], nodes))
            for line in definition["body"]:
                expand(line, path + name + ".", child, parents + (model,))
            return
        start = 1 + len(raw) + (0 if model == name[0] else 1)
        tail = ([] if model == name[0] else [model]) + tokens[start:]
        devices.append((path + name, nodes, tail))

    for line in _logical_lines("\n".join(instances).lower(), False):
        expand(line, "", {}, ())
    return devices


def touching(devices, nodes):
    nodes = set(nodes)
    return [device for device in devices if nodes & set(device[1])]


def copy_name(label, node):
    return "0" if node == "0" else f"{label}_{node.replace('.', '_')}"


def held_copy(label, devices, volts, sensed, free=(), floating=()):
    """Copies of the devices touching the sensed, free and floating nodes, every other node held.

    A sensed node is held and its current read as v(out_LABEL_k); a free node is left to the devices; a floating
    node is held at DC only, through a large inductor. Returns the lines and the output name of each sensed node."""
    chosen = touching(devices, [*sensed, *free, *floating])
    lines, outputs = [], {}
    nodes = sorted({node for _, pins, _ in chosen for node in pins if node != "0"})
    for index, node in enumerate(nodes):
        if node not in volts:
            raise SimulationError(f"no voltage for {node} at the bias point of {label}")
        copy, volts_here = copy_name(label, node), volts[node]
        if node in sensed:
            name = f"{label}_{len(outputs)}"
            lines += [f"vh_{name} {name}_hold 0 dc {volts_here:.5f} ac 0", f"vs_{name} {name}_hold {copy} 0",
                      f"hs_{name} out_{name} 0 vs_{name} 1"]
            outputs[node] = name
        elif node in floating:
            lines += [f"vf_{label}_{index} {copy}_dc 0 {volts_here:.5f}",
                      f"lf_{label}_{index} {copy}_dc {copy} {FLOATING_HENRY:g}"]
        elif node not in free:
            lines.append(f"vn_{label}_{index} {copy} 0 {volts_here:.5f}")
    for index, (path, pins, tail) in enumerate(chosen):
        letter = path.rsplit(".", 1)[-1][0]
        lines.append(" ".join([f"{letter}{label}_{index}", *(copy_name(label, node) for node in pins), *tail]))
    missing = set(sensed) - set(outputs)
    if missing:
        raise SimulationError(f"no device of {label} touches {', '.join(sorted(missing))}")
    return lines, outputs


def node_commands(outputs, prefix, sweep=CROSSING_SWEEP):
    """A noise run for each sensed node and admittance runs, each node driven in turn within its copy."""
    commands = []
    for index, name in enumerate(outputs):
        commands += [f"noise v(out_{name}) vnin {sweep}", f"wrdata {prefix}_noise_{name}.txt noise{2 * index + 1}.onoise_spectrum"]
    for name in outputs:
        commands += [f"alter @vh_{name}[acmag]=1", f"ac {sweep}", f"let yr = real(v(out_{name}))",
                     f"let yi = imag(v(out_{name}))", f"wrdata {prefix}_admittance_{name}.txt yr yi",
                     f"alter @vh_{name}[acmag]=0"]
    return commands


def read_node(corner, prefix, name):
    """Noise current density (A^2/Hz) and admittance (S) of one sensed node, on the sweep's frequencies."""
    tables = {}
    for kind in ("noise", "admittance"):
        path = corner.folder / f"{prefix}_{kind}_{name}.txt"
        if not path.exists():
            raise SimulationError(f"{path.name} was not written")
        table = np.atleast_2d(np.loadtxt(path))
        if table.shape[0] < 5 or not np.all(np.isfinite(table)):
            raise SimulationError(f"{path.name} does not hold a spectrum")
        tables[kind] = table
    frequencies = tables["noise"][:, 0]
    admittance = tables["admittance"][:, 1] + 1j * tables["admittance"][:, 3]
    if len(admittance) != len(frequencies):
        raise SimulationError(f"{prefix} {name}: the noise and admittance sweeps differ")
    return frequencies, tables["noise"][:, 1] ** 2, admittance


# Crossing noise

def find_crossings(waves, specs, target):
    """The latest crossing of each signal before the target time, with the bias of every saved node there."""
    time = waves["time"]
    found = []
    for block, nodes in specs:
        signal = waves[f"v({nodes[0]})"] if len(nodes) == 1 else differential(waves[f"v({nodes[0]})"],
                                                                                 waves[f"v({nodes[1]})"])
        inside = (time > target - 1 / FREF) & (time <= target)
        high, low = float(np.max(signal[inside])), float(np.min(signal[inside]))
        if high - low < 0.05:
            raise SimulationError(f"{' '.join(nodes)} swings {(high - low) * 1e3:.0f} mV before the last edge")
        level = (high + low) / 2
        edges = np.sort(np.concatenate([crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")]))
        edges = edges[(edges > target - 1 / FREF) & (edges <= target + TARGET_TOLERANCE)]
        if not len(edges):
            raise SimulationError(f"{' '.join(nodes)} does not cross in the last reference cycle")
        at = float(edges[-1])
        index = int(np.searchsorted(time, at))
        slope = float((signal[index] - signal[index - 1]) / (time[index] - time[index - 1]))
        volts = {name[2:-1]: float(np.interp(at, time, values)) for name, values in waves.items()
                 if name.startswith("v(")}
        found.append(Crossing(block=block, nodes=nodes, time=at, slope=abs(slope),
                              window=(high - low) / 2 / abs(slope), volts=volts))
    return found


def crossing_noise(corner, label, crossings_found, devices):
    """Per-edge white timing variance (s^2) and slow timing density (s^2/Hz) of each crossing, with frequencies."""
    lines = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    sensed = []
    for index, crossing in enumerate(crossings_found):
        copy, outputs = held_copy(f"k{index}", devices, crossing.volts, crossing.nodes)
        lines += [f"* {crossing.block}: {' '.join(crossing.nodes)}", *copy]
        sensed += [(index, outputs[node]) for node in crossing.nodes]
    run_control(corner, f"{label}_crossings", "\n".join(lines), node_commands([name for _, name in sensed], label))
    results = []
    for index, crossing in enumerate(crossings_found):
        variance, slow, frequencies = 0.0, 0.0, None
        for _, name in [item for item in sensed if item[0] == index]:
            frequencies, density, admittance = read_node(corner, label, name)
            try:
                white, low = crossing_timing(frequencies, density, admittance, crossing.slope, crossing.window)
            except ValueError as error:
                raise SimulationError(f"{label} {name}: {error}") from None
            variance, slow = variance + white, slow + low
        results.append((variance, frequencies, slow))
    return results


# Transient runs

def saved_nodes(devices, extra=()):
    nodes = {node for _, pins, _ in devices for node in pins if node != "0"}
    return sorted({*nodes, *extra})


def chain_deck(codes, drive):
    """Dividers and converter from a clean 4 GHz drive, the converter loaded by the PFD's input stage."""
    middle, amplitude = drive
    instances = ["xdiv1 vdd 0 ib_div1 div3_p div3_n div6_p div6_n div2",
                 "xdiv2 vdd 0 ib_div2 div6_p div6_n div12_p div12_n div2",
                 "xdiv3 vdd 0 ib_div3 div12_p div12_n div24_p div24_n div2",
                 "xc2c vdd 0 ib_c2c div24_p div24_n fb cml2cmos"]
    hertz = TARGET / 3
    lines = ["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}",
             *bias(codes.trim & 31, ("ib_div1", "ib_div2", "ib_div3", "ib_c2c")),
             "* clean drive at the ILFD's output level",
             f"vdrive_p drive_p 0 sin({middle:.4f} {amplitude:.4f} {hertz:.6g} 0 0 0)",
             f"vdrive_n drive_n 0 sin({middle:.4f} {amplitude:.4f} {hertz:.6g} 0 0 180)",
             f"rdrive_p drive_p div3_p {DRIVE_OHMS}", f"rdrive_n drive_n div3_n {DRIVE_OHMS}",
             *instances,
             "xfbload fb_load fb vdd 0 pfd_clkin",
             "* wiring as at the top level",
             *(f"cw_{node} {node} 0 {{5f*wire}}" for node in
               ("div3_p", "div3_n", "div6_p", "div6_n", "div12_p", "div12_n", "div24_p", "div24_n", "fb")),
             "* start the dividers unbalanced and the preamplifiers and converter input at their running levels",
             *(f".ic v(xdiv{stage}.master_p)=1.2 v(xdiv{stage}.master_n)=0.8" for stage in (1, 2, 3)),
             *(f".ic v(xdiv{stage}.pre_p)={{vdd-0.29}} v(xdiv{stage}.pre_n)={{vdd-0.29}}" for stage in (1, 2, 3)),
             ".ic v(div24_p)={vdd-0.2} v(div24_n)={vdd-0.2}"]
    return lines, instances


def chain_run(corner, codes, drive):
    """Crossings of the dividers and converter before a feedback edge, in a run from a clean drive."""
    lines, instances = chain_deck(codes, drive)
    devices = leaf_devices(read_netlist(str(corner.netlist)), instances)
    nodes = [node for _, signal in CHAIN_CROSSINGS for node in signal]
    chosen = touching(devices, nodes)
    saved = [f"v({node})" for node in saved_nodes(chosen, nodes)]
    waves, _ = simulate(corner, "chain", "\n".join(lines), saved, CHAIN_STOP, CHAIN_STEP, top_level=False)
    fb = crossings(waves["time"], waves["v(fb)"], corner.vdd / 2, "rise")
    periods = np.diff(fb)
    if len(fb) < 4 or abs(periods[-1] * FREF - 1) > 0.01:
        raise SimulationError(f"the dividers gave {len(fb)} feedback edges, last period "
                              f"{periods[-1] * 1e12 if len(periods) else math.nan:.0f} ps, from a clean 4 GHz drive")
    found = find_crossings(waves, CHAIN_CROSSINGS, float(fb[-1]))
    print(f"chain: feedback period {periods[-1] * 1e12:.1f} ps from the clean drive; "
          f"{len(found)} crossings timed before the edge at {fb[-1] * 1e9:.3f} ns", flush=True)
    return found, chosen


def pfd_deck(corner, codes):
    level = {0: "0", 1: "vdd"}
    code = " ".join(level[(codes.icp >> index) & 1] for index in range(3))
    instances = ["xpfd vdd 0 ref fb up upb dn dnb lockwin pfd",
                 f"xcp vdd 0 ib up upb dn dnb {code} 0 vmid out cpump"]
    lines = ["vvdd vdd 0 {vdd}", "* pump bias as from the bias block", "iib vdd ib 20u",
             "* reference and feedback in phase, 60 ps edges through 50 ohm",
             "vref refs 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)", "vfb fbs 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)",
             "rref refs ref 50", "rfb fbs fb 50",
             *instances,
             f"vmid vmid 0 {codes.vtune:.4f}", f"vout out 0 {codes.vtune:.4f}",
             "xlw lwbuf lockwin vdd 0 sg13g2_inv_1",
             "* both flip-flops clear at the start",
             ".nodeset v(xcp.vbp)=0.7 v(xcp.rep)=0.575 v(xcp.dump)=0.575",
             f".ic v(xcp.dump)={codes.vtune:.4f} v(xpfd.qup)=0 v(xpfd.qdn)=0"]
    return lines, instances


def overlap_of(time, up, down, level, start):
    """Time that up and dn are both high, and each alone, in the first pulse pair from start."""
    widths = {}
    for name, values in (("up", up), ("down", down)):
        rises, falls = crossings(time, values, level, "rise"), crossings(time, values, level, "fall")
        rises = rises[rises > start]
        if not len(rises):
            raise SimulationError(f"{name} does not rise after {start * 1e9:.2f} ns")
        falls = falls[falls > rises[0]]
        if not len(falls):
            raise SimulationError(f"{name} does not fall after its pulse at {rises[0] * 1e9:.2f} ns")
        widths[name] = (float(rises[0]), float(falls[0]))
    (up_rise, up_fall), (down_rise, down_fall) = widths["up"], widths["down"]
    both = max(0.0, min(up_fall, down_fall) - max(up_rise, down_rise))
    return Overlap(both=both, up_only=up_fall - up_rise - both, down_only=down_fall - down_rise - both,
                   up_width=up_fall - up_rise, down_width=down_fall - down_rise)


def pfd_run(corner, codes):
    """The PFD and pump with edges in phase: the up and dn overlap, and the crossings of both paths."""
    lines, instances = pfd_deck(corner, codes)
    devices = leaf_devices(read_netlist(str(corner.netlist)), instances)
    nodes = [*DOWN_PATH, *UP_PATH]
    chosen = touching(devices, nodes)
    saved = [f"v({node})" for node in saved_nodes(chosen, [*nodes, "up", "dn"])]
    waves, _ = simulate(corner, "pfd_overlap", "\n".join(lines), saved, PFD_STOP, PFD_STEP, top_level=False)
    time = waves["time"]
    last = 1e-9 + 2 / FREF
    overlap = overlap_of(time, waves["v(up)"], waves["v(dn)"], corner.vdd / 2, last - 0.2e-9)
    print(f"PFD at the corner with edges in phase: up {overlap.up_width * 1e12:.0f} ps, dn "
          f"{overlap.down_width * 1e12:.0f} ps, both {overlap.both * 1e12:.0f} ps", flush=True)
    found = []
    for path, (last_node, direction) in ((DOWN_PATH, ("xcp.gdo", "rise")), (UP_PATH, ("xcp.guo", "fall"))):
        edges = crossings(time, waves[f"v({last_node})"], corner.vdd / 2, direction)
        edges = edges[edges > last - 0.2e-9]
        if not len(edges):
            raise SimulationError(f"{last_node} does not {direction} after the last reference edge")
        found += find_crossings(waves, [("PFD and pump drivers", (node,)) for node in path], float(edges[0]))
    return overlap, found, chosen
