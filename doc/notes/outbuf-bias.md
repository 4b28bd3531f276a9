# Buffer base bias sagged under base current

## Failure

The buffer's base bias tap settled at 1.13 V instead of 1.25 V, which left the tail source with 0.20 V across it and at the edge of triode (tt, operating point of the benches/vco.sp circuit, schematic).

## Cause

The 30 uA divider was loaded by 9 uA of base current from the switching pair, and the contact heads of the short rppd resistors added to the error.

## Fix

The divider runs at 60 uA and its lengths were recomputed with 257 Ohm per square, 70 Ohm of heads and the base current. The tap now sits at 1.29 V and the emitters at 0.35 V.
