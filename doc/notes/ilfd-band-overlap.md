# ILFD coarse bands with gaps

## Failure

With the first three-segment varactor, the four coarse bands did not overlap at tt (schematic, benches/ilfd.sp). Band 0 ended at 3.333 GHz and band 1 began at 3.375 GHz, and the same gap of about 1% appeared between bands 1 and 2 and between bands 2 and 3. A target in a gap cannot be reached by any code, and the calibration would settle one step off.

## Cause

One coarse step (bit 0, 50 fF a side) added more capacitance than the whole fine range of the varactors, 0.049 to 0.053 against 0.045 to 0.049 in units of 1/f (1/GHz).

## Fix

The varactors were enlarged by 28% and bit 0 set to 56 fF, so that the fine range is about 30% wider than a coarse step (0.069 against 0.052 in band 1 at tt). With the four-segment varactor and the final coarse caps, the bands overlap by 6% to 8% at tt, for example band 0 ending at 3.41 GHz and band 1 starting at 3.21 GHz.
