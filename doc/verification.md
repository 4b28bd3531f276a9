# Verification

## How the benches make their figures

The loop bench at tt runs the calibration, a 60 ns run of the oscillators with their rail held that gives their
running state, a 10 ns run of the whole deck that places the reference on its own feedback edges, and then the loop:
14 reference cycles closed on the calibrated vctrl, a 200 ps reference step, and 0.225 us after it, of which the last
50 cycles are judged. Its start is set by initial conditions only, and no source other than the supplies and the
reference acts after the first nanosecond. The model compared with it takes the same Kvco and Icp as the model bench.
In the CI run of 186013e, with the ILFD extracted, its transient took 154,399 time points in 1684.0 s of CPU
(10.91 ms a point with the KLU solver, beside the other benches). The last 50 cycles span -0.56 to +23.36 ps (mean
17.86 ps) and the error falls by 0.07 ps in the last cycle; on the schematic ILFD (CI run of b901a50) they spanned
-3.79 to +21.59 ps. A hand-run of the same bench to 0.45 us after the step, with the former
single-stage dump amplifier, peaks at 20.87 ps and ends at 17.0 ps (pending row loop-run-length). Its lock transient is
`doc/lock_tt.png`, from the CI run of fecdb91. The attempts and what remains are in
`doc/notes/loop-static-offset.md`.

The ten-cycle bench counts VCO cycles between consecutive feedback edges, unrounded, after 20 reference cycles in
lock, and judges the largest distance from 24 (half a cycle or less counts as 24). The PFD and pump's own static
offset puts the feedback edge 3.07 ps late at tt (pump-offset sweep with the current PFD, schematic,
doc/notes/pfd-pump-offset.md). Trimmed at -40 C and held at 125 C, and the reverse, the ILFD (with its earlier 85 fF
fixed capacitor) stays locked from 11.16 to 12.86 GHz with tt, ss and ff models, because a PTAT share of its bias
makes up most of the ring's drift (`benches/ilfd_hold.sp`, doc/notes/ilfd-temperature-hold.md).

The drawn ILFD (`layout/ilfd.py`, `doc/ilfd_layout.md`, plot in `doc/ilfd_layout.png`) covers 24,772 um2 (203.8 x
121.5 um) and carries 2,257 fF of extracted wiring capacitance, both from the CI run of f76f142. Of that, 916 fF is
Magic's wiring, 927 fF p-well junction and 413 fF nBuLay-to-substrate junction (whole run of signoff/ilfd.toml on
commit 6929de7). Every txclk bench that holds the ILFD simulates this extraction. Two changes came with it: the VCO's
fixed tank capacitor is 232 fF instead of 250 fF, because the extracted load on the tank had taken the top band at
ss_hot to 12.05 GHz, and the trim search counts half counts with a fine DAC that settles with 44 to 81 ns instead of
155 to 163 ns, because the drawn ring moves 0.7 to 1.1% a fine code and the logic had ended its trim up to 0.96% off
target on the extraction's tables (doc/notes/ilfd-layout-vco-bench.md, doc/notes/logic-trim-half-counts.md). Against
the schematic ILFD (CI run of b901a50) the extraction raised random jitter at ss_hot from 0.658 to 0.799 ps, through
the VCO's tail term at the new lock point, and lock_tt from 21.59 to 23.36 ps.

Four faults are planted by signoff in copies of the project: the pump's bias diode drawn with one of its two
fingers, which nearly doubles Icp and takes the model's loop_bandwidth to 6.2 to 7.9 MHz at the three corners (model
bench on a patched copy of 884e9c0, model with parameters from schematic runs), the regulator's zero capacitor drawn
at a quarter of its area (rail_phase_margin, which falls to about 30 degrees at no load in the ldo bench), the
logic's trim comparison reversed (logic_bench), and in the drawn ILFD an injection capacitor's tab that stops short
of its load gates (caught by LVS in signoff/ilfd.toml). The patches are in `tests/faults/`. The circuit faults are
aimed at short benches, because signoff reruns each fault's bench at every corner after the spec stage, and the rerun
makes every run of its own, its calibration included. Two earlier faults were caught
in CI and are no longer planted because their benches took minutes a corner: the VCO's largest band capacitor drawn
at the size of the next (band_overlap, CI run of fecdb91) and the loop filter's R1 drawn at a quarter of its length
(phase_margin, CI run of e8b4196), which reran every calibration run because the filter is in every calibration
deck.

`make loop` on a fresh clone with an empty HOME builds the Python environment, draws the ILFD, extracts it and starts
the loop bench's calibration runs (hand-run on a fresh clone of main taken while the CI run of 321a5ef ran, stopped after its first runs), and
tests/test_make_targets.py checks with `make -n` on a fresh copy that every target running a bench that holds the
ILFD builds the extraction first.

## CI runs

The CI run of 321a5ef on a clean clone (8 cores, HOME empty), the first whose benches share no runs, took 70.1 minutes
(4203 s), with 371.8 minutes of summed user CPU and 1.7 minutes of system CPU. txclk's spec stage took 55.6 minutes
(3335 s), its fault stage 14.1 minutes (844 s, 3 of 3 caught, the model bench's fault now making its own calibration
runs at each corner), and the ILFD's configuration ended SIGNOFF PASS. txclk ended SIGNOFF FAIL: the vco bench at
ff_cold lost band 1 at 0.30 V to a time step too small at its 1 fs first step, and the coldstart bench's vin-first run
at ff_cold stopped at 17.39 us on the varactors' gate-noise branch as vdd rose. The vco bench now starts its band runs
from a 2 fs step and the vin-first run takes a 5 ns ceiling on its step; with those, the vco bench completes at tt,
ss_hot and ff_cold and the coldstart bench at tt, ss_hot and ff_cold (signoff sim of each, schematic, ILFD
extracted). The whole CI was not run again on that change. In the CI run of 321a5ef the loop's transient took
154,399 time points in 1607 s of CPU.

The CI run of 186013e on a clean clone (8 cores, HOME empty) took 37.0 minutes (2219 s), with 218.2 minutes of summed
user CPU and 1.3 minutes of system CPU, and ended SIGNOFF PASS for both configurations. txclk's spec stage took 35.8
minutes (2147 s), bound by the whole-loop bench (its transient 154,399 time points in 1684.0 s of CPU, 10.91 ms a
point beside the other benches), and its fault stage 40 s (3 of 3 caught). The ILFD's configuration spent 16 s on DRC
and 322 s on its ilfd bench. A second CI run, on 149ce16, whose changes since 186013e are the flow constraints'
pattern for the count registers (the same registers found) and documents, gave the same figures and verdicts in 34.3
minutes (2055 s), with 204.6 minutes of summed user CPU and 1.3 minutes of system CPU. The CI run of 432f0ae, before
186013e, whose fine DAC lacked its filter capacitor, took 56.5 minutes and ended SIGNOFF FAIL: its coldstart bench at
ff_cold passed its 24 minutes at 20 fs steps (doc/notes/logic-trim-half-counts.md). The time depends on the machine.
On the schematic ILFD the CI run of b901a50 took 31.7 minutes (164.2 minutes of summed user CPU), and a second run of
the same work, on 6c32f75, 43.3 minutes (220.3 minutes), with the loop's transient at 13.17 ms a point. The CI run of
e8b4196 took 92 minutes with 485 minutes of summed user CPU, on a machine where the same loop transient took 26 ms a
point, and its landing took 106 minutes (6384 s) on the landing's machine. Since e8b4196 the fault stage no longer
reruns the calibration (20 minutes then), and these benches take less CPU a corner, each measured with `signoff sim`
at one corner beside other work:

## Bench cost

Every bench makes every run it needs in its own folder. Until commit a16f228 the benches of one build shared their
identical transient runs through a store under build/, which took most of the calibration (the trim, band and lock
searches and the oscillators' running state) from whichever bench of the corner ran it first. The table gives, for
each bench a corner, the CPU seconds that its own simulations printed in two whole runs: signoff run of a16f228 with
the store (on this machine, two runs at a time), and the CI run of 321a5ef without it (seven runs at a time beside
the ILFD's configuration). The machine's speed moves by up to a third between such runs, so compare the columns by
bench rather than to the second. The sequence bench is new, the locktime bench now also runs the regulator through
the logic's vco_en edges (14 s a corner), and the deck benches (vco, ilfd, ldo) shared nothing and are left out.

| Bench | Corner | Own runs with the store (s) | Taken from the store (s) | Own runs, no store (s) |
|---|---|---|---|---|
| coldstart | ff_cold | 119 | 0 | 155 (hand-run of the final bench) |
| coldstart | ss_hot | 109 | 0 | 73 |
| coldstart | tt | 110 | 0 | 86 |
| cycles | ff_cold | 638 | 771 | 1135 |
| cycles | ss_hot | 596 | 456 | 823 |
| cycles | tt | 595 | 479 | 838 |
| jitter | ff_cold | 266 | 390 | 535 |
| jitter | ss_hot | 192 | 244 | 403 |
| jitter | tt | 195 | 232 | 377 |
| locktime | ff_cold | 339 | 294 | 596 |
| locktime | ss_hot | 116 | 114 | 278 |
| locktime | tt | 223 | 155 | 405 |
| loop | tt | 2541 | 13 | 2064 |
| model | ff_cold | 307 | 233 | 461 |
| model | ss_hot | 306 | 124 | 369 |
| model | tt | 282 | 117 | 370 |
| pump | ff_cold | 41 | 387 | 349 |
| pump | ss_hot | 35 | 241 | 272 |
| pump | tt | 35 | 229 | 242 |
| sequence | ff_cold |  |  | 1515 |
| sequence | ss_hot |  |  | 993 |
| sequence | tt |  |  | 1164 |
| settle | ff_cold | 1297 | 18 | 1001 |
| settle | ss_hot | 922 | 14 | 820 |
| settle | tt | 461 | 390 | 779 |
| pump | 8 mismatch samples at tt | 1467 | 0 | 1424 |

Taken together the benches listed spent 186.5 minutes on their own runs with the store and took 81.7 more from it;
without it they spent 289.5 minutes, of which 61.2 are the new sequence bench. The sequence bench runs its edges at
twice the VCO's step, which at tt gave the same rail figures within 0.1 mV in 556 s against 944 s of CPU
(doc/notes/sequence-bench.md).

Earlier cuts, each measured with `signoff sim` at one corner beside other work:

| Bench | Change | CPU a corner before and after |
|---|---|---|
| pump | 4 settling cycles before the 10 judged instead of 10, the calibrated trim, so that its calibration runs are the model and jitter benches' own | own runs 182 s and 32 s at tt |
| ilfd | each lock limit probed first, free runs stopped once their cycles are measured | 211 and 102 s at tt, 198 and 105 s at ss_hot, 225 and 110 s at ff_cold |
| cycles | KLU for the anchor and ten-cycle runs | ten-cycle run 545 and 458 s at tt, same figures |
| settle | largest step 7.5 ps instead of 5 ps in the settling run, 10 ps in the state run | 47,836 and 32,283 points in the settling run, 0.08 to 0.14 ps of shift in its phase error |
