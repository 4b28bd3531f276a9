# Whole-loop lock error at the typical corner

## Failure

The whole transistor loop at tt (loop bench, schematic) starts from the calibrated codes (band 6, trim 69, icp 0),
vctrl preset near its lock point and the reference 200 ps late. lock_tt asks for at most 25 ps over the last 50
reference cycles. Attempt 4 meets it, with 24.912 ps, but only 0.09 ps inside the limit.

| Attempt | Start of the run | Lock error (ps) | Model error (%) |
|---|---|---|---|
| 1 | filter preset to 0.497 V from 2.5 ns open-loop runs, 0.25 us | 30.8 | 18.0 |
| 2 | filter preset to a lock point found in the loop's own deck with vctrl forced by an ideal source (0.4942 V), dividers preset, rail preset to 0.80 mA of running load, 0.245 us | 75.4 | 40.4 |
| 3 | as 2, with the oscillators, the bias block and every bipolar's thermal node preset to their running averages (lock point 0.4872 V) | 66.7 | 36.0 |
| 4 | as 3, with the lock point found through the loop filter (0.5047 V) | 24.912 | 37.67 |

Attempts 2 to 4 are runs of `benches/loop.py loop` at tt made outside CI with the decks of this version, attempt 4
with exactly the decks that CI runs.

## Cause

The loop settles onto whatever lock point the bench presets it to, and then carries the difference to the true one
through its slow integral path. With R1 C1 = 1.2 us, a preset error dV holds the phase near dV T / (R1 Icp), about
2.4 ps for each millivolt at tt, for microseconds.

- Attempt 1 preset the filter from open-loop runs of 2.5 ns, before the ILFD had pulled the VCO in.
- Attempts 2 and 3 forced vctrl with an ideal source to find the lock point. That source shorts the varactor's RF
  current to ground, while in the loop it flows through C3 and R3. The VCO then reads 7.2 MHz fast at 0.4872 V
  (11.9966 against 11.9893 GHz, oscillator deck at tt, schematic), so the preset sat about 17 mV low. The bench
  now holds the pump's output instead and lets vctrl follow through the filter.
- The regulator and the oscillators are not in their running state at the start. The load on vdd18 rises by about
  1.3 mA when the oscillators start and falls back over some 40 ns, because their bipolars cool by up to 3 K as the
  pairs switch and the ILFD takes about 8 ns to lock. The regulator crosses over near 0.2 MHz, so vdd18 sags by
  about 6 mV and then recovers. The oscillators, the bias block, the bipolars' thermal nodes and the rail's load are
  now preset to their running state from a 60 ns run with the rail held, which leaves a sag of about 4 mV.
- The pump's replica matching loop also starts from its operating point. In attempt 3 the pump delivers net up
  charge for the first 15 ns although the feedback is 200 ps early, so vcp sits 17 mV above C1 at 8 to 16 ns and
  the error hardly moves in the first 30 ns. The model has no such start and leads the transistors there, which is
  most of the model error.

## Fixes made

- The lock point is found in the loop's own deck, with the filter held at the calibrated vctrl and then 20 mV above,
  and the tank frequency read after the ILFD has locked.
- The divider preamplifiers latch at rest, and their 6 ns clock couplings then took 40 ns to lose that charge. They
  and the converter's input are now held balanced in the operating point, so the feedback edges lie within 8 ps of
  the 500 MHz grid from the second edge on.
- The dividers' first edge comes from the converter's start-up and lies off the grid. It is now paired with a
  reference edge of its own, so the phase detector no longer holds the pump on for 1.8 ns before the first real
  reference edge.
- The model starts at the first reference edge on the grid, from the transistors' state there, and the error is
  divided by the step that was applied.

## Bench stimuli

The loop and ten-cycle decks use ideal sources only outside the blocks, and only to set the start. A current source
from vdd18 to ground carries the oscillators' extra running load in the operating point and is gone by 1.5 ns. Each
preset node carries a 1 aF capacitor so that KLU accepts its preset. The runs that find the start use ideal sources
as measurement fixtures: the 60 ns state run feeds the oscillators from a source at the regulator's output voltage
and reads their current through a 0 V source, and the lock-point run holds the pump's output with a source.

## What remains

Attempt 4 starts at the right lock point, but the pump's start holds the error near -200 ps for the first 40 ns, so
the step is still settling when the 50 judged cycles begin. The error crosses zero at 162 ns and rises to 24.9 ps at
the end of the run, while C1 sits 3.5 mV under the lock point and vdd18 recovers by 2 mV. The row is met without
margin, and the model agreement is not met. The next steps are these.

- Preset the pump's nodes to their running state, from a short run of the PFD and pump with the reference and the
  feedback in phase, as the oscillators are preset now.
- Bias the VCO varactor gates from a bandgap-referenced level of the bias block instead of a tap of vdd18. That
  removes most of the VCO's pushing (about 250 MHz/V now, estimated from the rail's slope and the offset of attempt
  2), so the rail's remaining sag of about 4 mV no longer moves the VCO, and it lowers the supply-induced jitter.
