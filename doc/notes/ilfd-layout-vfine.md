# ILFD layout: well junction on vfine and the fine trim DAC's settling

## Failure

The drawn varactors stand in six isolated p-wells on vfine, and `layout/merge.py` adds each well's junction to vdd18
at zero bias, 134 fF a well and 0.81 pF in all. The fine trim DAC's filter was sized without it, for a time constant
near 100 ns at tt, and the logic waits t = 120 ns x ln(4 x step) after each trim step. With the extraction on vfine
the DAC settles with a time constant of 155 to 160 ns, so every step is still more than a quarter step off when the
logic's wait ends.

| Step (tt) | Schematic ILFD: time constant, time to a quarter LSB | Extracted ILFD: time constant, time to a quarter LSB | Logic's wait |
|---|---|---|---|
| Code 0 to 31 | 80 ns, 351 ns | 155 ns, 707 ns | 578 ns |
| Code 31 to 0 | 87 ns, 440 ns | 154 ns, 746 ns | 578 ns |
| Code 15 to 16 | 95 ns, 255 ns | 163 ns, 375 ns | 166 ns |
| Code 16 to 17 | 88 ns, 142 ns | 160 ns, 246 ns | 166 ns |

The time constant is taken from the 10% and 90% crossings of each step, (t90 - t10) / ln 9. The quarter LSB is
6.2 mV for the full-scale steps and a quarter of the step itself for the one-code steps. At the end of the logic's
wait the one-code step from 16 to 17 is still 0.35 LSB short on the extraction, and the full-scale step 1.2 LSB.

The figures come from a hand-run deck at tt on this branch: the bias block's schematic with its fine DAC stepped
through its five bit inputs (100 ps edges), 20 fF of routing on vfine as in the ilfd bench, and the ILFD at band 2
with its tank held at vdd18, once as `blocks/ilfd.sp` and once as the extraction that `make extraction` writes. The
ILFD's ib was tied to ground so that the ring stays at rest, since a running ring needs sub-picosecond steps over a
7 us run. The varactors' capacitance is then the one at their DC bias rather than the average over a ring cycle. Each
run took 25 s (schematic) and 37 s (extraction) of CPU.

## Cause

The DAC drives vfine through its 97.5 kOhm load resistor. The schematic puts the DAC's 0.25 pF filter capacitor and
about 0.8 pF of varactors on that node, about 1.05 pF. The drawn varactor wells add their 0.81 pF of junction to
vdd18, which nearly doubles the capacitance and the time constant (97.5 kOhm x 1.86 pF is 181 ns; the junction is
smaller than its zero-bias value at the 0.8 to 1.6 V that it holds).

## Fix

The DAC now drives vfine through a quarter of its former load resistor (24.4k) with four times the current, and keeps
its 0.25 pF filter capacitor, so the same 25 mV a code settles with 44 to 81 ns into the extraction at every corner
(hand-run deck, logic-trim-half-counts.md). The logic's waits and its bench's DAC model take the slowest of those
steps, 81 ns at ss_hot. The wells' junction stays on vfine.
