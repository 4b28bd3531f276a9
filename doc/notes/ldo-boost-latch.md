# Latched start-up boost

## Failure

To stop the chatter of ldo-boost-output.md, the boost into the amplifier output (10 uA) was latched off at the first assertion of the undervoltage comparator. The rail then overshot to 1.95 V in the 10 us vin ramp at tt and to 2.00 V at ss_hot, and to 1.91 V in a cold start at ss_hot with the 13.6 mA load (copies of the rail_start deck of benches/calibrate.py and of the start-up ramp of benches/ldo.sp, signoff sim, schematic). After a cold start at tt, with and without the load, pgood had not risen at 15 us.

## Cause

The undervoltage comparator's output stands at 0.89 V 0.2 us into a cold start at ss_hot, while its tail is still starting, and that glitch set the latch before the rail had risen, so the boost was lost where it was needed. The latch's power-up state therefore depends on how vin ramps. The overshoots and the tt cold starts were not analysed further.

## Fix

None. The latch was removed.
