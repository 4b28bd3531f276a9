# txclk transistor runs

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waves import read_raw

FREF = 500e6
N = 24
TARGET = N * FREF
VCO_STEP = 1 / TARGET / 50

PORTS = ("vin vdd vss ref clk_p clk_n band0 band1 band2 band3 coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 "
         "icp0 icp1 icp2 vco_en preset fb lockwin vwin_low vwin_high pgood ready vwin_outer_low vwin_outer_high").split()


KICKS = "\n".join([
    "* start-up kicks, 100 ps current pulses into the tank and the ring",
    "ikicktank xtop.tank_n xtop.tank_p pulse(0 1m 20p 20p 20p 100p 1)",
    "ikickring xtop.xilfd.ring1_n xtop.xilfd.ring1_p pulse(0 200u 20p 20p 20p 100p 1)",
    "* The dividers hold a balanced state unless they start from an unbalanced one",
    ".ic v(xtop.xdiv1.master_p)=1.2 v(xtop.xdiv1.master_n)=0.8 v(xtop.xdiv2.master_p)=1.2 v(xtop.xdiv2.master_n)=0.8",
    ".ic v(xtop.xdiv3.master_p)=1.2 v(xtop.xdiv3.master_n)=0.8",
    "* A preamplifier at rest latches to one side, and its clock coupling would then take 40 ns to lose",
    "* that charge once it switches. Hold the preamplifiers and the converter's input balanced at their",
    "* running levels instead, so that the feedback edges are periodic from the first.",
    *(f".ic v(xtop.xdiv{stage}.pre_p)={{vdd-0.29}} v(xtop.xdiv{stage}.pre_n)={{vdd-0.29}}" for stage in (1, 2, 3)),
    ".ic v(xtop.div24_p)={vdd-0.2} v(xtop.div24_n)={vdd-0.2}"])


class SimulationError(RuntimeError):
    pass


@dataclass
class Codes:
    band: int = 8
    trim: int = 64
    icp: int = 3
    vtune: float = 0.575
    kvco: float = 350e6


class Corner:
    """The corner that signoff runs the bench at, and the files it supplies."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vin = float(os.environ["SIGNOFF_VIN"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set, so the bench must run through signoff") from None


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def simulate(corner, name, body, saved, stop, step=VCO_STEP, top_level=True, klu=False):
    """Run one deck at the corner in the run folder and return its saved vectors and CPU seconds."""
    deck = corner.folder / f"{name}.sp"
    raw = corner.folder / f"{name}.raw"
    log = corner.folder / f"{name}.log"
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* txclk {name} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/blocks/txclk.sp" if top_level else "* blocks one by one",
        body,
        ".save " + " ".join(saved),
        ".option method=trap",
        *(["* KLU for speed on the top-level decks", ".option klu"] if klu else []),
        "* Start from a 1 fs step, a hundredth of the print step. The first step resets the induced gate noise",
        "* branch of the rfmode varactors from its operating-point value, and a larger one can stall the run",
        "* (doc/notes/ilfd-mismatch-start.md).",
        f".tran 0.1p {stop:.6g} 0 {step:.4g}",
        ".end", ""]))
    print(f"{name}: simulating {stop * 1e9:.1f} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Batch mode writes the raw file as the run goes, so a long run can be followed from outside
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "-r", raw.name, deck.name], cwd=corner.folder,
                          capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if done.returncode or bad or not raw.exists():
        raise SimulationError(f"{name} failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {name}.log")
    waves = read_raw(raw)
    points = len(waves["time"])
    print(f"{name}: {points} time points in {seconds:.1f} s of CPU, {seconds / points * 1e3:.2f} ms a point", flush=True)
    return waves, seconds


def run_control(corner, name, body, commands, options=()):
    """Run a deck with a control block in the run folder, fail on any error line, and return what it printed."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* txclk {name} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        body,
        *options,
        ".control",
        "set num_threads=1",
        *commands,
        ".endc",
        ".end", ""]))
    print(f"{name}: running", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(text)

    # A singular matrix on the way to an operating point is only a warning once gmin stepping completes, as it
    # does for a pair device held hard off at ss_hot, so the callers check their outputs as well
    failed = ("no convergence", "gmin stepping failed", "source stepping failed", "iteration limit", "aborted",
              "timestep too small")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))
           or any(phrase in line.lower() for phrase in failed)
           or re.search(r"(?i)^warning:.*(not a valid|unknown)", line)]
    if done.returncode or bad:
        raise SimulationError(f"{name} failed: {(bad or ['exit code %d' % done.returncode])[0]}; see {name}.log")
    print(f"{name}: {seconds:.1f} s of CPU", flush=True)
    return done.stdout


def top(codes, vco_en=1, preset=0):
    """The top instance with its control pins tied to the rails."""
    level = {0: "0", 1: "vdd"}
    pins = {port: port for port in PORTS} | {"vss": "0", "vco_en": level[vco_en], "preset": level[preset]}
    fields = (("band", codes.band, 4), ("coarse", codes.trim >> 5, 2), ("fine", codes.trim & 31, 5), ("icp", codes.icp, 3))
    for prefix, value, width in fields:
        for index, bit in enumerate(bits(value, width)):
            pins[f"{prefix}{index}"] = level[bit]
    return "xtop " + " ".join(pins[port] for port in PORTS) + " txclk"


def running_load(node, amps):
    """A load that the operating point sees in place of the oscillators' running current, gone by 1.5 ns.

    The regulator's loop crosses over near 0.2 MHz, so without it the rail would sag for microseconds after
    the oscillators start, and the VCO would drift with it."""
    return "\n".join(["* operating-point stand-in for the oscillators' running current",
                      f"iopload {node} 0 pwl(0 {amps:.4e} 0.5n {amps:.4e} 1.5n 0)"])


def supplies(clock_load=True):
    lines = ["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}"]
    if clock_load:
        lines += ["* serializer clock load", "cload_p clk_p 0 100f", "cload_n clk_n 0 100f"]
    return "\n".join(lines)


def reference(edges, vdd, stop):
    """A 500 MHz CMOS clock whose rising edges cross mid-rail at the given times, with 60 ps edges, through 50 ohm.

    A pulse is high for half a period, or for half the time to the next edge where that is shorter, so that an
    extra edge at the start (paired with the dividers' first, off-grid edge) still leaves every later edge."""
    rise = 60e-12
    points = [(0.0, 0.0)]
    edges = list(edges)
    for index, edge in enumerate(edges):
        start = edge - rise / 2
        following = min([later for later in edges[index + 1:] if later > edge] + [edge + 1 / FREF])
        high = min(1 / FREF / 2, (following - edge) / 2) - rise
        if index == 0 and start <= 0:
            raise SimulationError(f"the first reference edge at {edge * 1e12:.0f} ps can't be drawn after the start")
        if start <= points[-1][0] or high < rise or start + 2 * rise + high > stop:
            continue
        points += [(start, 0.0), (start + rise, vdd), (start + rise + high, vdd), (start + 2 * rise + high, 0.0)]
    text = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    return f"vrefsource refsource 0 pwl({text})\nrrefsource refsource ref 50"


def quiet_reference():
    return "vrefsource refsource 0 0\nrrefsource refsource ref 50"
