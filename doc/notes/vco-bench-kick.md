# Bench stopped at the start-up kick

## Failure

The band sweep stopped with `Timestep too small` at 50 ps, the end of the start-up current pulse, in band 0 at vtune = 0.85 V (tt, benches/vco.sp, schematic). That point returned no frequency.

## Cause

The ILFD's vfine input was driven from an ideal source, and the 10 ps edges of the kick pulse left the solver without a consistent step at the pulse edge.

## Fix

vfine is driven through 10 kOhm, as the bias DAC output would be, and the kick pulse has 20 ps edges. No point of the sweep has failed since.
