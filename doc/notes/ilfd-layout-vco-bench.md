# ILFD layout: vco bench on the extraction

## Failure

With the extracted ILFD on its tank, the vco bench at tt (`signoff sim`, this branch) stopped at the first step in 7
of its 48 oscillator runs with "Timestep too small", between 14.3 and 15.2 fs (six on vmvco#branch, one on
vvdd#branch): band 1 at 0.30 V, band 3 at 0.575 V, band 4 at 0.30 and 0.575 V, band 7 at 0.575 V, band 8 at 0.85 V
and band 12 at 0.30 V. Those runs give no frequency, and any ngspice error voids the bench's run. It also passed its
15 minutes after 46 runs (795 s of CPU on a machine with a load average near 8), so the rows range_low, range_high
and band_overlap had no value.

## Cause

Each run starts from the operating point with a print step of 1.43 ps, a fiftieth of a 14 GHz cycle, and ngspice
takes a hundredth of it, 14.3 fs, as the first step. The next step did not converge at any size, which is the
signature of the rfmode varactors' jolt on the first step in ilfd-mismatch-start.md. The jolt itself was not traced
in this deck, and the schematic ILFD had run every point with the same first step.

## Fix

The ilfd bench and the loop scripts already start every transient with a 0.1 ps print step, so that the first step
is 1 fs, and the ilfd_hold bench now does too. A hand-run copy of the vco bench's tt deck from the failed run, with
only its transient changed to `tran 0.1p $&tstop 0 $&tstep`, ran all 48 points with no error in 893 s of CPU
(15 min 1 s, load average near 7), on the extracted ILFD:

| vco bench, tt | Extracted ILFD, 1 fs first step (hand-run, this branch) | Schematic ILFD (CI run of f76f142) |
|---|---|---|
| fmin_ghz | 10.735 | 10.93 |
| fmax_ghz | 12.760 | 13.08 |
| band_overlap_pct | 44.3 | 43.2 |
| Kvco at 12 GHz (band 4) | 438 MHz/V | |
| lv_stress_v | 1.311 | |

The extraction lowers the top band by about 0.3 GHz, and every row still holds at tt. The first step belongs in
benches/vco.sp, and the bench needs more than its 15 minutes on the extraction, or a faster solver, since its own CPU
time is now about 15 minutes.

## Top band at ss_hot

With the extraction given to txclk's configuration and the 1 fs first step in `benches/vco.sp` (branch extract), the vco bench
completed at every corner (`signoff sim`, one corner a core, schematic VCO with the extracted ILFD), but range_high
fell to 12.052 GHz at ss_hot against the 12.25 GHz limit (12.333 GHz with the schematic ILFD in the CI run of
b901a50). The other corners held: 10.735 to 12.760 GHz at tt and 11.460 to 13.492 GHz at ff_cold.

The extracted ILFD loads each tank node with its wiring and well junctions, about 18 fF across the tank, so every
band moves down, the top band most. On that branch the fixed tank capacitor is 232 fF instead of 250 fF, which
gives back that load. Since the top band at ss_hot and the bottom band at ff_cold bound the range from either side, the change aims
at the middle of the room between them.

With 232 fF the vco bench gave 10.925 to 13.082 GHz at tt, 10.279 to 12.363 GHz at ss_hot and 11.662 to 13.806 GHz
at ff_cold, with band overlaps of 44.5, 39.9 and 44.1% (`signoff sim`, schematic VCO with the extracted ILFD, branch
extract, commit 768b0ae). Both ends of the range then hold with a little more room than on the schematic ILFD.

On the tables that the locktime bench then made with the extracted ILFD and the new tank, the logic ended its trim
0.96% below target at 11.75 GHz at tt and 0.86 to 0.92% off at every target at ff_cold, outside the logic bench's
0.75% check, because the extracted ring moves about 0.9% a fine code and a 400 ns window counted in 1% steps. The trim
search now counts half counts and the fine DAC settles two to three times faster (logic-trim-half-counts.md), and the
change is in the main line from commit a00dc6a. With the bias block's new DAC the vco bench at ss_hot gives the same
10.279 to 12.363 GHz (`signoff sim`, commit a00dc6a).

## Random jitter at ss_hot

With the extraction and the 232 fF tank, the jitter bench at ss_hot gives rj_ps 0.8009 ps against 0.6585 ps in the
CI run of b901a50. Its VCO tail and bias line term rose from 0.43 to 0.65 ps: the lock point of 12.0 GHz moved from
band 1 at 0.522 V to band 1 at 0.473 V, Kvco there fell from 609 to 491 MHz/V, and the tail's steady-current
sensitivity rose from -1.58e11 to -1.91e11 rad/C. The same bench with the former bias block gives 0.7986 ps, so the
faster fine DAC is not the cause (`signoff sim` at ss_hot, commit a00dc6a, and a copy of it with blocks/bias.sp of
commit b35a00f). The row random_jitter (1.5 ps) and its 1.0 ps stretch still hold.
