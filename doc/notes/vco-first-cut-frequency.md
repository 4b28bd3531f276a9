# First cut oscillated far above the band

## Failure

With a 0.5 nH coil and only the bank, varactor and device capacitance on the tank, band 8 at vtune = 0.575 V oscillated at 18.1 GHz instead of near 12 GHz, with 1.03 V peak differential swing (tt, a single-point version of benches/vco.sp, schematic).

## Cause

The capacitance of the npn pair, the buffer input and the ILFD injection network was overestimated. The tank carried about 0.31 pF a side against the 0.7 pF that 12 GHz needs with that coil.

## Fix

A fixed cap_cmim is placed across the tank, and the coil was reduced to 0.4 nH to limit the swing (see vco-swing.md). The fixed capacitor was then trimmed with the bank and the varactor against the full band sweep of benches/vco.sp.
