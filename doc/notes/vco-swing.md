# Core collector-emitter voltage at high swing

## Failure

With the 0.5 nH coil the tank swing was 0.83 V peak differential in band 8, and the off transistor of the core saw 1.51 V from collector to emitter, above the npn13G2 BVceo of about 1.5 V (tt, a single-point version of benches/vco.sp, schematic). Band 0 reached 1.12 V peak differential in a two-band run of the same bench.

## Cause

The 4 mA tail drives a parallel tank resistance that grows with frequency and is highest in band 0, where every bank switch is open.

## Fix

The coil was reduced to 0.4 nH, which lowers the tank resistance by a fifth, and the fixed tank capacitor was enlarged to keep the range. The base bias was later raised from 1.35 to 1.40 V after ss_hot showed 1.54 V, which lifts the emitters by the same amount. The full bench reports the peaks as `npn_vce_max_v` and `npn_vbc_max_v`. They are 1.50 V and 0.23 V at ss_hot, and 1.40 V and 0.55 V at ff_cold, where the colder junction tolerates the deeper forward bias (benches/vco.sp, schematic).
