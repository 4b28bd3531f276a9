# div2: stacked latch out of headroom

## Failure

The first div2 used the textbook latch, with an NMOS tail source under the clock pair and the input pair. In a two-stage test deck at tt (schematic, 4 GHz input), the tail drain sat at 0.14 V with 0.46 V on its gate. The tail was in triode, each latch drew about 0.3 mA instead of 0.4 mA, and the divided output decayed to 25 mV within a few cycles.

## Cause

Three stacked devices and a 0.2 V load drop do not fit under 1.14 V when the input and output common mode sit near vdd - 0.25 V. The input pair source is held near 0.5 V by its own gate, which leaves almost nothing across the clock pair and the tail.

## Fix

The clock devices now act as the tail. Their sources go to vss through a 333 Ohm rppd (80 mV at rest), and their gates are AC-coupled and biased from the ib diode, which carries a 4 kOhm replica of that resistor. The latch current therefore follows ib by the width ratio (about 250 uA a latch at rest at tt), and the clock devices keep 0.25 V or more across them at ss_hot.
