# Lowest bands returned no frequency at ss_hot

## Failure

Bands 13 to 15 at ss_hot printed no frequency and spoiled the range and overlap figures (benches/vco.sp, schematic). A 5 ns run of band 15 showed the tank oscillating normally at 10.58 GHz with 0.44 V peak differential swing.

## Cause

The bench counted eight cycles from 1.4 ns in a 2.2 ns transient. At 10.6 GHz the eighth rising crossing fell after the end of the run, so the measurement failed.

## Fix

The window is now set from the lowest frequency expected at ss_hot (about 10.3 GHz). The bench counts six cycles from 0.9 ns and runs to 1.65 ns, and a start-up kick of 2 mA brings the swing up within the first nanosecond.
