# Tail current rose while oscillating

## Failure

The VCO drew 4.79 mA from vdd18 in band 0 against a 4 mA tail (tt, benches/vco.sp, schematic). In a single-point run of band 8 the diode node at ib rode 11 mV above its operating point with 21 mV of ripple.

## Cause

The tail's gate-drain capacitance couples the emitter node, which moves at twice the tank frequency, into the diode node. The square law turns the ripple into extra mean current.

## Fix

The tail gate is fed from the diode through 20 kOhm and held by 1 pF. The ripple fell below 1 mV and the supply current fell by 0.12 mA in the same run. The VCO now draws 4.55 mA in band 0 at tt, coil current included (benches/vco.sp, schematic). The remaining excess over 4 mA grows with the swing and was not traced further.
