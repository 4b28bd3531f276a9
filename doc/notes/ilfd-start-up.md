# ILFD start-up in transient

## Failure

The ring was started by an initial condition that forced ring1_p and ring1_n to 1.3 V and 1.0 V. At ss_hot the transient stopped at 30 fs with "timestep too small" in the npn13G2 of stage 2 (schematic, free-running deck).

## Cause

The forced nodes are far from the operating point (about 0.95 V on every ring node at ss_hot), so the next stage sees a large step in base drive with its emitter node still at the operating point.

## Fix

Start from the operating point and kick the ring with a short differential current into the output pins: 200 uA for 100 ps between out_n and out_p (the ikick source in benches/ilfd.sp). The ring reaches full swing within about 1.5 ns. At the top level, the same kick into the ilfd outputs (or into the div2 input nets) starts the ring before the VCO is enabled.
