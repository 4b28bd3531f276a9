# Cycles bench: a count that could not fail

## Failure

The cycles bench counted VCO cycles in each judged reference cycle by the VCO's phase advance over it, rounded to a
whole number. Any VCO within 2% of N fref then read 24, whatever the dividers did, so count_error could only fail
for a VCO more than 240 MHz off. In the CI run of f76f142 the ten judged cycles advanced 24.013, 24.010 and 24.022
VCO cycles each at tt, ss_hot and ff_cold (5 to 11 MHz fast), and every count read 24.

## Fix

The count is taken between consecutive feedback edges, not reference edges, with the VCO's phase at each feedback
edge interpolated between its own edges and not rounded. count_error is 0 while every interval lies within half a
cycle of 24, and each further cycle adds one. A feedback train at 25/24 of the reference rate gives 23.04 VCO cycles
an interval and count_error 1, which fails the row (tests/test_measure_phase.py).

The run starts as the loop bench does, from the calibrated vctrl with the oscillators in their running state. It
settles 20 reference cycles in lock (40 ns) before the ten judged cycles. The dividers' couplings took 40 to 60 ns
from an unbalanced start, and their preamplifiers now start balanced. The reference used to run 50 ps early from the
start of the run, so the judged cycles held the loop's correction of that offset, and a VCO that takes out such an offset
must run fast. The loop model with the loop bench's filter, Icp (140.9 uA) and Kvco (564 MHz/V) at tt on this
branch gives 8.1 MHz fast over cycles 10 to 20 after a 50 ps offset, so most of the 5 to 11 MHz was that
correction. The reference offset now starts at the first judged edge. The bench prints the VCO's mean offset from N fref over
the last ten settling cycles, in lock, and over the judged cycles beside the model's answer to the reference offset.

## Results

Cycles bench at tt, schematic, commit c829ac3. Over the last ten settling cycles the VCO runs 2.95 MHz over N fref on
average while the feedback slides from 3.1 to 7.8 ps early, which is the rail's sag at the oscillators' start seen
through the VCO's pushing (doc/notes/loop-static-offset.md). Over the judged cycles the VCO runs 4.81 MHz over N fref,
of which the model's answer to the 50 ps offset gives 4.36 MHz, and the phase error falls from 41.8 to 33.8 ps (model
50.0 to 42.7 ps, started from no offset). Each judged feedback interval holds 24.0000 to 24.0002 VCO cycles, so
count_error is 0, and correction_sign is 1 (C1 rises 90.4 uV at a mean error of 38.8 ps).

| Figure | tt |
|---|---|
| count_error | 0 |
| correction_sign | 1 |
| power_mw | 45.76 (vin 41.10, vdd 4.66) |
| lv_stress_v | 1.3354 |
| out_swing_mv | 1106.7 |

The run's transient has 38,278 time points in 1192 s of CPU (31.1 ms a point on the shared machine), and the whole
bench took 2102 s of CPU at tt. The 26 ns lock-point run of the earlier start is replaced by a 10 ns anchor run, and
the transient grows from 21.5 to 31.5 reference cycles, so the bench runs 73 ns of the whole deck against 69 ns
before. ss_hot and ff_cold have not been run with this bench.
