# Start-up boost into the zero capacitor

## Failure

A current source from vin into the amplifier's zero capacitor, enabled while the undervoltage comparator reported a low rail and pgood was low, brought pgood forward to 3.97 us after a cold start at tt, but the rail overshot to 2.02 V with the oscillators' 13.6 mA load and to 2.23 V in the 10 us vin ramp at no load (100 uA boost). With 10 uA the rail still reached 2.02 V in a cold start at no load (tt). The runs were copies of the rail_start deck of benches/calibrate.py, with and without its load, and of the start-up ramp of benches/ldo.sp, through signoff sim on the schematic.

## Cause

The rail is a double integrator of the zero capacitor's voltage: the driver and the 8:1 pass mirror give 10 to 30 mS from the amplifier output to the rail. Once the boost stops at the threshold, the charge it left on the capacitor keeps the rail rising, and the amplifier's 20 uS removes it far too slowly. In the ramp the boost also charges the capacitor while the rail is held in dropout.

## Fix

None. The boost was removed. See ldo-startup-mode-op.md for the start-up mode that was tried next.
