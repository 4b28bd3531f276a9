# div2: clock coupling corner

## Failure

With 150 fF coupling and a 20 kOhm bias (50 MHz corner), the second stage stopped dividing at 0.3 GHz input at ff_cold in the three-stage test deck (schematic). Its clock at 150 MHz drooped between edges toward the crossing, where both latches are half on.

A 100 kOhm bias (a 192 um rppd) cured the droop but stopped the second stage at 4.3 GHz input at tt in the same deck. The likely cause is the resistor's own capacitance at the clock gate.

## Fix

The coupling capacitor was raised to 295 fF (14 um square) and the bias kept at 20 kOhm, which puts the corner at 27 MHz. All three stages divide at 0.3 GHz input at every corner in benches/div2.sp (schematic).
