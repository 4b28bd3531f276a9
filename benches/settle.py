# txclk settling run

import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibrate import bias, pump_current, running_state, settled, settled_frequency
from benches.phase_step import LOOP_STOP, PERIOD, STEP_SIZE, corner_filter
from benches.sim import (KICKS, N, TARGET, VCO_STEP, SimulationError, bits, quiet_reference, reference,
                         simulate, supplies, top)
from measure import MeasureError
from measure.edges import crossings, differential
from measure.netlist import flatten, read_netlist
from measure.phase import lock_error, pair_edges, trajectory_difference
from model.loop import LoopParameters, phase_step_response

# Tuning fit: probes about the calibrated vctrl, each rounded to 1 mV
FIT_OFFSETS = (-0.06, -0.03, 0.0, 0.03, 0.06)

# Divider delay: a short run of the whole deck with the filter held. At ss_hot the first feedback edge after 3 ns
# still came from the dividers' start (772 against 648 ps), so the three edges are taken from 5 ns on. The ILFD's
# phase still creeps by under a picosecond a cycle there, so they are carried to their end value.
DELAY_STOP = 11e-9
DELAY_FROM = 5e-9

# Behavioural feedback edge, 0 to vdd, and the excess phase held in nanoseconds on 1 nF
EDGE = 60e-12
PHASE_FARADS = 1e-9

# Lock-voltage run: two holds of the filter, each judged over its last periods
LOCK_HOLD = 20e-9
LOCK_JUDGED = 8e-9
LOCK_PROBE = 0.02
LOCK_TOLERANCE = 2e-3

# In-phase run for the pump's and bias's running state, sampled just before three reference edges
STATE_CYCLES = 24
STATE_SAMPLES = (8, 16, 24)
QUIET_BEFORE_EDGE = 0.3e-9

# Settling run: a few reference edges in phase, then the step. The first edge comes 0.75 ns in, so that fb is
# low at the operating point (its last falling edge lies at -0.25 ns). At 1 ns fb sat at mid-rail there, and
# the PFD started with dn high.
FIRST_EDGE = 0.75e-9
STEADY_EDGES = 3
SETTLED_TAIL = 15e-12
JUDGED = 50
MODEL_CYCLES = 400

# Largest step. In the first 60 ns at tt no time point is rejected at 5, 10 or 20 ps, so this bound alone
# sets the pump's charge a cycle. Against 5 ps the phase error over the whole run at tt moved by at most
# 0.08 ps at 7.5 ps, 0.20 ps at 10 ps and 0.66 ps at 20 ps, and at ss_hot by 0.14 ps at 7.5 ps. The lock
# error went from 12.91 to 12.99 ps at tt and from 21.37 to 21.26 ps at ss_hot. fb is a straight 60 ps ramp
# of the phase, so with steps under 30 ps two time points on the ramp straddle each mid-rail crossing and
# place it exactly. The default solver fails the settling deck's operating point at ss_hot (the bias block's
# bipolars), and KLU finds it.
SETTLE_STEP = 7.5e-12

# The in-phase state run moves the pump little. At 10 ps its nodes read within 0.04 mV of those at 5 ps at tt
# and ss_hot, except the floating stack nodes inside the lock-window flip-flops (25 mV at ss_hot), which only
# the lockwin flag sees.
STATE_STEP = 10e-12

# Edge timing check of the behavioural feedback against its own phase
EDGE_ACCURACY = 0.1e-12


@dataclass
class TuningFit:
    """A cubic in (vctrl - centre) for the VCO frequency, valid between low and high."""
    centre: float
    coefficients: tuple
    low: float
    high: float

    def frequency(self, volts):
        offset = np.asarray(volts, dtype=float) - self.centre
        return sum(value * offset ** power for power, value in enumerate(self.coefficients))

    def gain(self, volts):
        offset = np.asarray(volts, dtype=float) - self.centre
        return sum(power * value * offset ** (power - 1) for power, value in enumerate(self.coefficients) if power)

    def lock_voltage(self, target):
        """The vctrl at which the fit meets the target, by Newton steps from the centre."""
        volts = self.centre
        for _ in range(20):
            slope = float(self.gain(volts))
            if not math.isfinite(slope) or slope <= 0:
                raise MeasureError(f"the tuning fit does not rise at {volts:.4f} V")
            change = (target - float(self.frequency(volts))) / slope
            volts += change
            if abs(change) < 1e-7:
                break
        if not self.low <= volts <= self.high:
            raise MeasureError(f"the fit meets {target / 1e9:.4f} GHz at {volts:.4f} V, outside "
                               f"{self.low:.3f} to {self.high:.3f} V")
        return volts

    def expression(self, node):
        """The fit as an ngspice expression of a node voltage, held flat outside the fitted span."""
        offset = f"(max({self.low:.6f},min({self.high:.6f},v({node})))-{self.centre:.6f})"
        terms = [f"{value:.10e}" + "".join(f"*{offset}" for _ in range(power))
                 for power, value in enumerate(self.coefficients)]
        return "(" + "+".join(terms) + ")"


def fit_tuning(volts, hertz, centre):
    """Least-squares cubic of frequency against vctrl about centre, over the span of the points."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.size != hertz.size or volts.size < 4:
        raise MeasureError(f"a cubic needs at least four points, not {volts.size}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise MeasureError("tuning points must be finite")
    if np.unique(volts).size != volts.size:
        raise MeasureError("tuning points repeat a voltage")
    coefficients = np.polynomial.polynomial.polyfit(volts - centre, hertz, 3)
    fit = TuningFit(centre=float(centre), coefficients=tuple(float(value) for value in coefficients),
                    low=float(volts.min()), high=float(volts.max()))
    grid = np.linspace(fit.low, fit.high, 201)
    if np.any(fit.gain(grid) <= 0):
        raise MeasureError("the tuning fit does not rise across its span")
    return fit


def chain_delay(stages, start=0.0):
    """Delay (s) from a tank crossing to each feedback edge after start, through every divider stage.

    stages lists crossing times from the tank to the feedback, the last being the feedback's rising edges.
    Each stage is traced back to the latest crossing of the stage before it, which is the edge that clocked
    it, as long as every stage's delay is shorter than half its input period."""
    arrays = [np.asarray(stage, dtype=float) for stage in stages]
    if len(arrays) < 2 or any(array.ndim != 1 or array.size < 1 for array in arrays):
        raise MeasureError("the chain needs at least two stages with crossings")
    if any(not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0) for array in arrays):
        raise MeasureError("crossing times must be finite and increasing")
    delays = []
    for edge in arrays[-1][arrays[-1] >= start]:
        time = edge
        for stage in reversed(arrays[:-1]):
            earlier = stage[stage < time]
            if earlier.size == 0:
                break
            time = earlier[-1]
        else:
            delays.append(edge - time)
    if not delays:
        raise MeasureError(f"no feedback edge after {start:.4g} s traces back to the tank")
    return np.array(delays)


def secant_lock(first, second, target):
    """The vctrl that meets the target frequency on the line through two (vctrl, frequency) holds."""
    (v_one, f_one), (v_two, f_two) = first, second
    slope = (f_two - f_one) / (v_two - v_one) if v_two != v_one else math.nan
    if not math.isfinite(slope) or slope <= 0:
        raise MeasureError(f"the frequency does not rise from {v_one:.4f} to {v_two:.4f} V")
    return v_one + (target - f_one) / slope


def settling_cycles(errors, tail):
    """The first cycle from which every |error| stays under tail."""
    values = np.abs(np.asarray(errors, dtype=float))
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("errors must be a finite sequence")
    outside = np.flatnonzero(values >= tail)
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        raise MeasureError(f"the error is still {values[-1] * 1e12:.1f} ps after {values.size} cycles")
    return int(outside[-1] + 1)


def phase_edges(time, phase, period):
    """Times at which a phase (s, growing with time) passes whole periods."""
    time, phase = np.asarray(time, dtype=float), np.asarray(phase, dtype=float)
    cycles = np.floor(phase / period)
    index = np.flatnonzero(np.diff(cycles) > 0)
    level = cycles[index + 1] * period
    return time[index] + (level - phase[index]) / (phase[index + 1] - phase[index]) * (time[index + 1] - time[index])


# Decks

def feedback_model(fit, delay, load, origin, vdd):
    """The VCO and dividers as a phase integrator and a feedback edge generator.

    The VCO's phase runs ahead of a 12 GHz grid by tau (held in ns on the capacitor), and fb rises each time
    the delayed phase passes a whole reference period. The delay is applied as tau(t - d), to first order."""
    frequency = fit.expression("vtune")
    excess = f"(({frequency})-{TARGET:.6e})/{TARGET:.6e}"
    phase = f"((time-{origin:.6e})*1e9+v(tau)-{delay * 1e9:.6e}*{excess})"
    period = PERIOD * 1e9
    wrapped = f"({phase}-{period:g}*floor({phase}/{period:g}+0.25))"
    ramp = f"min({wrapped},{period / 2:g}-{wrapped})"
    return "\n".join([
        "* behavioural VCO, ILFD and dividers",
        f"btau 0 tau i={excess}*{PHASE_FARADS * 1e9:g}",
        f"ctau tau 0 {PHASE_FARADS:g}",
        "rtau tau 0 1e15",
        ".ic v(tau)=0",
        f"bfb fb 0 v={vdd:g}*max(0,min(1,0.5+{ramp}/{EDGE * 1e9:g}))",
        "* varactor load on vctrl",
        f"cvaractor vtune 0 {load:.4e}"])


def control_path(codes, preset):
    """Bias, PFD, pump, loop filter and window comparators as transistors, with the top level's wires."""
    level = {0: "0", 1: "vdd"}
    icp = " ".join(level[bit] for bit in bits(codes.icp, 3))
    return "\n".join([
        supplies(clock_load=False),
        *bias(codes.trim & 31, ("ib_cp", "ib_vwin")),
        "xpfd vdd 0 ref fb up upb dn dnb lockwin pfd",
        f"xcp vdd 0 ib_cp up upb dn dnb {icp} {level[preset]} vmid vcp cpump",
        "xlpf vcp vtune 0 lpf",
        "xwin vdd 0 ib_vwin vtune vlo vhi vwin_low vwin_high vwin_outer_low vwin_outer_high vwin",
        "cw_fb fb 0 {5f*wire}",
        "cw_vtune vtune 0 {10f*wire}"])


# Fits from transistor runs

def tuning_fit(corner, codes):
    """VCO frequency against vctrl about the calibrated lock point, in the calibrated band, in the running state."""
    volts = [round(codes.vtune + offset, 3) for offset in FIT_OFFSETS]
    state = running_state(corner, codes)
    hertz = [settled_frequency(corner, codes.band, codes.trim, value, state) for value in volts]
    fit = fit_tuning(volts, hertz, codes.vtune)
    residual = max(abs(float(fit.frequency(value)) - value_hz) for value, value_hz in zip(volts, hertz))
    lock = fit.lock_voltage(TARGET)
    print(f"tuning fit, band {codes.band}: {' '.join(f'{v:.3f} V {f / 1e9:.5f} GHz' for v, f in zip(volts, hertz))}",
          flush=True)
    print(f"tuning fit: cubic about {fit.centre:.4f} V, {' '.join(f'{c:.6e}' for c in fit.coefficients)}; "
          f"largest residual {residual / 1e6:.3f} MHz; {TARGET / 1e9:.3f} GHz at {lock:.4f} V, "
          f"Kvco {float(fit.gain(lock)) / 1e6:.1f} MHz/V there", flush=True)
    return fit


def divider_delay(corner, codes, vtune):
    """Delay from a tank crossing to the fb edge it makes, through the ILFD, the dividers and the converter."""
    force = f"vforce xtop.vcp 0 {vtune:.5f}"
    body = "\n".join([supplies(), quiet_reference(), top(codes, vco_en=1, preset=1), force, KICKS])
    pairs = [("xtop.tank_p", "xtop.tank_n"), ("xtop.div3_p", "xtop.div3_n"), ("xtop.div6_p", "xtop.div6_n"),
             ("xtop.div12_p", "xtop.div12_n"), ("xtop.div24_p", "xtop.div24_n")]
    saved = [f"v({node})" for pair in pairs for node in pair] + ["v(fb)"]
    waves, _ = simulate(corner, "divider_delay", body, saved, DELAY_STOP, VCO_STEP)
    time = waves["time"]
    stages = [crossings(time, differential(waves[f"v({p})"], waves[f"v({n})"]), 0.0, "both") for p, n in pairs]
    stages.append(crossings(time, waves["v(fb)"], corner.vdd / 2, "rise"))
    delays = chain_delay(stages, DELAY_FROM)
    if len(delays) < 3 or np.ptp(delays) > 5e-12:
        raise SimulationError(f"the divider delay is not steady after {DELAY_FROM * 1e9:.0f} ns: "
                              f"{' '.join(f'{value * 1e12:.1f}' for value in delays)} ps")
    delay = settled(delays[-3:])
    print(f"divider delay: {' '.join(f'{value * 1e12:.2f}' for value in delays)} ps from a tank crossing to fb, "
          f"{delay * 1e12:.2f} ps used", flush=True)
    return delay


def varactor_load(corner, codes, vtune):
    """Small-signal capacitance of the VCO's varactors on vctrl at the lock point, tail off.

    vctrl ramps 20 mV in 2 ns through the lock point, and the capacitance is the ramp's current over its slope."""
    level = {0: "0", 1: "vdd"}
    band = " ".join(level[bit] for bit in bits(codes.band, 4))
    low, high = vtune - 0.01, vtune + 0.01
    body = "\n".join([
        supplies(clock_load=False),
        *bias(codes.trim & 31, ("ib_vco", "ib_ldo")),
        "xldo vin vdd 0 ib_ldo vref vdd18 pgood ldo",
        f"xvco vdd18 0 ib_vco 0 vtune {band} tank_p tank_n vco",
        "xcoil tank_p tank_n vdd18 0 tankcoil",
        f"vramp vtune 0 pwl(0 {low:.5f} 1n {low:.5f} 3n {high:.5f})"])
    waves, _ = simulate(corner, "varactor_load", body, ["i(vramp)"], 3e-9, 10e-12, top_level=False)
    current = -float(np.interp(2e-9, waves["time"], waves["i(vramp)"]))
    farads = current / ((high - low) / 2e-9)
    if not 10e-15 < farads < 2e-12:
        raise SimulationError(f"the varactors load vctrl with {farads * 1e15:.1f} fF, outside 10 fF to 2 pF")
    print(f"varactor load: {farads * 1e15:.1f} fF at {vtune:.4f} V", flush=True)
    return farads


# Runs of the settling deck

def settle_lock_voltage(corner, codes, model, guess):
    """The vctrl at which fb runs at the reference frequency in the settling deck, the pump's output forced."""
    second = guess + LOCK_PROBE
    force = (f"vforce vcp 0 pwl(0 {guess:.5f} {LOCK_HOLD - 0.1e-9:.4e} {guess:.5f} "
             f"{LOCK_HOLD:.4e} {second:.5f})")
    body = "\n".join([control_path(codes, preset=1), quiet_reference(), model(FIRST_EDGE), force])
    stop = 2 * LOCK_HOLD
    waves, _ = simulate(corner, "settle_lock", body, ["v(fb)", "v(vtune)"], stop, 20e-12, top_level=False, klu=True)
    fb = crossings(waves["time"], waves["v(fb)"], corner.vdd / 2, "rise")
    holds = []
    for volts, end in ((guess, LOCK_HOLD), (second, stop)):
        edges = fb[(fb > end - LOCK_JUDGED) & (fb < end)]
        if edges.size < 3:
            raise SimulationError(f"fb gave {edges.size} rising edges in the last {LOCK_JUDGED * 1e9:.0f} ns "
                                  f"of the hold at {volts:.4f} V")
        holds.append((volts, N * (edges.size - 1) / (edges[-1] - edges[0])))
    lock = secant_lock(holds[0], holds[1], TARGET)
    print(f"settle lock: {holds[0][1] / 1e9:.6f} GHz at {guess:.4f} V, {holds[1][1] / 1e9:.6f} GHz at "
          f"{second:.4f} V, {TARGET / 1e9:.3f} GHz at {lock:.4f} V", flush=True)
    return lock


def running_nodes(corner, codes):
    """Nodes of the PFD, the pump and the bias block, which take up their running state once edges arrive.

    The PFD's flip-flops are among them, so that the operating point starts them reset, as between two edges."""
    text = "\n".join([read_netlist(str(corner.netlist)), control_path(codes, preset=0)])
    devices = flatten(text, "x")
    ports = ("ib_cp", "ib_vwin", "vmid", "vlo", "vhi", "vref", "up", "upb", "dn", "dnb", "lockwin")
    nodes = {node for _, _, pins in devices for node in pins
             if node.startswith(("xpfd.", "xcp.", "xbias.")) or node in ports}
    thermal = {f"{path}.t" for path, model, _ in devices if model == "npn13g2" and path.startswith("xbias.")}
    return sorted(nodes | thermal)


def pump_state(corner, codes, model, lock, kvco):
    """The PFD's, pump's and bias's node voltages in lock, from edges in phase with the filter held at the lock point.

    Each node is read just before three reference edges, when the pump is quiet, and carried to its end value.
    The feedback's drift against the reference over the run checks the lock voltage."""
    edges = FIRST_EDGE + PERIOD * np.arange(STATE_CYCLES + 1)
    stop = edges[-1] + 0.6 * PERIOD
    nodes = running_nodes(corner, codes)
    body = "\n".join([control_path(codes, preset=0), reference(edges, corner.vdd, stop), model(FIRST_EDGE),
                      f"vforce vcp 0 {lock:.5f}"])
    saved = ["v(ref)", "v(fb)", *(f"v({node})" for node in nodes)]
    waves, _ = simulate(corner, "settle_state", body, saved, stop, STATE_STEP, top_level=False, klu=True)
    time = waves["time"]
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    at, errors = pair_edges(ref, fb)
    instants = [edges[index] - QUIET_BEFORE_EDGE for index in STATE_SAMPLES]
    voltages = {node: settled([float(np.interp(instant, time, waves[f"v({node})"])) for instant in instants])
                for node in nodes}
    drift = max(abs(float(np.interp(instants[-1], time, waves[f"v({node})"])) - voltages[node]) for node in nodes)

    # A fast VCO draws fb ahead of the reference
    miss = -np.polyfit(at, errors, 1)[0] * TARGET / kvco
    print(f"settle state: {len(nodes)} PFD, pump and bias nodes, largest remaining drift {drift * 1e3:.3f} mV; "
          f"phase error {errors[0] * 1e12:.2f} ps at the first edge, {errors[-1] * 1e12:.2f} ps at the last, "
          f"so vctrl sits {miss * 1e3:+.3f} mV from lock", flush=True)
    if abs(miss) > LOCK_TOLERANCE:
        raise SimulationError(f"the lock voltage is {miss * 1e3:.2f} mV from lock, more than "
                              f"{LOCK_TOLERANCE * 1e3:.0f} mV")
    return voltages


def state_preset(voltages):
    lines = ["* PFD, pump and bias nodes at their running values"]
    for index, (node, volts) in enumerate(voltages.items()):
        lines += [f".ic v({node})={volts:.5f}", f"cpreset{index} {node} 0 1a"]
    return "\n".join(lines)


def settle_run(corner, codes):
    """Behavioural VCO and dividers fitted at this corner, every other block as transistors, after a reference step."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime

    # Fit the oscillator and the dividers at this corner
    fit = tuning_fit(corner, codes)
    guess = fit.lock_voltage(TARGET)
    delay = divider_delay(corner, codes, guess)
    load = varactor_load(corner, codes, guess)
    model = lambda origin: feedback_model(fit, delay, load, origin, corner.vdd)

    # Find the lock point and the pump's running state in the settling deck
    lock = settle_lock_voltage(corner, codes, model, guess)
    kvco = float(fit.gain(lock))
    voltages = pump_state(corner, codes, model, lock, kvco)
    up, down = pump_current(corner, codes.icp, lock)
    parameters = LoopParameters(icp=(up + down) / 2, kvco=kvco, **corner_filter(corner))

    # Run until the model's step has settled, and at least as long as the whole loop's bench that this run stands in
    # for, then fifty cycles more. The pump delivers less charge than the model after a large step
    # (doc/notes/settle-dump-amplifier.md), so the transistors settle later than the model does.
    _, predicted, _ = phase_step_response(parameters, STEP_SIZE, MODEL_CYCLES)
    settle = max(settling_cycles(predicted, SETTLED_TAIL), round(LOOP_STOP / PERIOD) - JUDGED)
    cycles = STEADY_EDGES + settle + JUDGED
    edges = FIRST_EDGE + PERIOD * np.arange(cycles + 1)
    edges[STEADY_EDGES:] += STEP_SIZE
    stop = edges[-1] + 0.6 * PERIOD
    print(f"model: Icp {parameters.icp * 1e6:.1f} uA, Kvco {kvco / 1e6:.1f} MHz/V, a {STEP_SIZE * 1e12:.0f} ps step "
          f"settles under {SETTLED_TAIL * 1e12:.0f} ps in {settling_cycles(predicted, SETTLED_TAIL)} cycles; running "
          f"{cycles} reference cycles, "
          f"{stop * 1e9:.1f} ns", flush=True)
    body = "\n".join([control_path(codes, preset=0), reference(edges, corner.vdd, stop), model(FIRST_EDGE),
                      f".ic v(vcp)={lock:.5f} v(xlpf.nz)={lock:.5f} v(vtune)={lock:.5f}", state_preset(voltages)])
    saved = ["v(ref)", "v(fb)", "v(tau)", "v(vtune)", "v(vcp)", "v(xlpf.nz)"]
    waves, seconds = simulate(corner, "settle", body, saved, stop, SETTLE_STEP, top_level=False, klu=True)
    time = waves["time"]
    print(f"settle_points = {len(time)}")

    # Check the feedback edges against the oscillator's own phase
    vtune = waves["v(vtune)"]
    if vtune.min() < fit.low or vtune.max() > fit.high:
        raise SimulationError(f"vctrl spans {vtune.min():.4f} to {vtune.max():.4f} V, beyond the fitted "
                              f"{fit.low:.3f} to {fit.high:.3f} V")
    excess = (fit.frequency(vtune) - TARGET) / TARGET
    exact = phase_edges(time, time - FIRST_EDGE + waves["v(tau)"] * 1e-9 - delay * excess, PERIOD)
    ref = crossings(time, waves["v(ref)"], corner.vdd / 2, "rise")
    fb = crossings(time, waves["v(fb)"], corner.vdd / 2, "rise")
    if exact.size != fb.size:
        raise SimulationError(f"fb gave {fb.size} rising edges where its phase passed {exact.size} periods")
    worst = float(np.max(np.abs(fb - exact)))
    print(f"fb edges within {worst * 1e15:.2f} fs of the oscillator's phase", flush=True)
    if worst > EDGE_ACCURACY:
        raise SimulationError(f"fb edges depart {worst * 1e12:.3f} ps from the oscillator's phase")

    # Judge the last fifty cycles
    at, errors = pair_edges(ref, fb)
    print(f"phase error {errors[STEADY_EDGES - 1] * 1e12:.2f} ps before the step, {errors[STEADY_EDGES] * 1e12:.2f} ps "
          f"at it, {errors[-1] * 1e12:.2f} ps at the end; largest over the last {JUDGED}: "
          f"{np.max(np.abs(errors[-JUDGED:])) * 1e12:.2f} ps", flush=True)
    print(f"lock_error_ps = {lock_error(ref, fb, last=JUDGED) * 1e12:.3f}")

    # Start the model at the step from the run's state there
    at, errors = at[STEADY_EDGES:], errors[STEADY_EDGES:]
    if not np.all(np.abs(np.diff(at) - PERIOD) < PERIOD / 4):
        raise SimulationError("the paired reference cycles after the step are not consecutive")
    state = [float(np.interp(at[0], time, waves[name])) for name in ("v(xlpf.nz)", "v(vcp)", "v(vtune)")]
    applied = -errors[0]
    offset = float(fit.frequency(state[2])) - TARGET
    _, predicted, _ = phase_step_response(parameters, applied, len(errors), v0=state, df0_hz=offset)
    table = corner.folder / "settle_cycles.csv"
    vtune_at = np.interp(at, time, vtune)
    with open(table, "w") as handle:
        handle.write("time_s,phase_error_s,vtune_v,model_error_s\n")
        handle.writelines(f"{t:.6e},{e:.6e},{v:.6f},{m:.6e}\n" for t, e, v, m in zip(at, errors, vtune_at, predicted))
    print(f"model from the step: {applied * 1e12:.2f} ps applied at {at[0] * 1e9:.2f} ns from vctrl {state[2]:.4f} V "
          f"({offset / 1e6:+.3f} MHz); {len(errors)} reference cycles written to {table.name}", flush=True)
    print(f"model_error_pct = {trajectory_difference(at, errors, at, predicted, applied):.2f}")

    total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"settle run {seconds:.0f} s of CPU, fits and runs after calibration {total - start:.0f} s, "
          f"whole bench {total:.0f} s", flush=True)
