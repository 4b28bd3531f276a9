# Loop gain without a break

The regulator's loop cannot be broken in the bench, because the pass device, the output capacitor and the divider meet inside the subcircuit. benches/ldo.sp therefore derives the loop gain from the closed-loop response H = vout / vref_soft, where vref_soft is the amplifier's own reference input. For a single loop with a resistive divider, T = bH / (1 - bH) with b = 1 / H at low frequency. The bench drives the AC source in series with the reference port and takes crossover and phase margin from T at no load and at 20 mA.

## Failure

After the soft-start filter was added, the bench reported 78 degrees at a 0.06 MHz crossover at no load and ss_hot, against 58 degrees at 0.21 MHz the run before (schematic).

## Cause

H was taken from the reference port, ahead of the 100 kOhm and 5 pF filter, so the filter pole was counted as part of the loop.

## Fix

H is taken at the internal node xldo.vref_soft, after the filter. You must move the probe with the filter if the reference path changes again.
