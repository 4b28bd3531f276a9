# Loop filter settling tail

## Failure

With the first filter (C1 60 pF, C2 1.0 pF) the response to a 200 ps reference phase step has a slow tail. The error
overshoots to 24 ps near 200 ns and is still 21 ps at 400 ns, so the largest error over the last 50 reference cycles
meets 25 ps only in a run of about 0.6 us (11 ps at 0.6 us). These figures come from the model
(`phase_step_response` in model/loop.py, Icp 200 uA, Kvco 350 MHz/V). The whole transistor loop costs 31.9 ms a time
point (feedback run of the loop bench at tt, schematic), so 0.6 us at 50 points a VCO cycle would take over three hours.

## Cause

The zero of R1 C1 sits at 442 kHz, a sixth of the 2.7 MHz crossover. The charge that C1 gathers while the loop pulls
in the step leaves a frequency error that decays with the zero's time constant of 360 ns.

## Fix

C1 is 200 pF and C2 2.0 pF, with R1, R3 and C3 unchanged. The zero moves to 133 kHz, which leaves far less charge in
the slow mode. The model gives a closed-loop bandwidth of 3.95 MHz, a phase margin of 69 deg, and a largest error of
10 ps over the last 50 cycles of a 0.25 us run (7 ps at 0.6 us). The loop bench runs 0.25 us, 150,000 time points.
C1 takes about 0.13 mm2 of cap_cmim.
