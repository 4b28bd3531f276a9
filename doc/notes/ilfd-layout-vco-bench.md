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

The change is not in the main line. On the tables that the locktime bench makes with the extracted ILFD and the new
tank, the logic ends its trim 0.96% below target at 11.75 GHz at tt and 0.86 to 0.92% off at every target at
ff_cold, outside the logic bench's 0.75% check. The extracted ring moves about 0.9% a fine code at tt, and a 400 ns
window counts in 1% steps, so the last fine decision can land a code off. At ss_hot every target locks within 0.19%,
and lock_time_us is 19.098 us. A longer last window would cost lock time that tt, at about 19.6 us for 12.0 GHz on
these tables, does not have.
