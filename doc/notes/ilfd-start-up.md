# ILFD start-up in transient

## Failure

The ring was started by an initial condition that forced ring1_p and ring1_n to 1.3 V and 1.0 V. With the ss_hot models and temperature, the transient stopped at 30 fs with "timestep too small" in the npn13G2 of stage 2 (schematic, free-running deck).

## Cause

The forced nodes are far from the operating point (about 0.95 V on every ring node in that run), so the next stage sees a large step in base drive with its emitter node still at the operating point.

## Fix

Start from the operating point and kick the ring with a short differential current into the output pins: 200 uA for 100 ps between out_n and out_p (the ikick source in benches/ilfd.sp). Without the kick the ring still started within 0.5 ns at tt, both free-running (0.35 V peak-to-peak on ring1 in the first nanosecond) and with 12 GHz injection (0.67 V), because the divider load makes the p and n sides slightly unequal. The bench keeps the kick so that the start does not depend on that imbalance, and the same pulse can be applied to the div3_p and div3_n nets at the top level.
