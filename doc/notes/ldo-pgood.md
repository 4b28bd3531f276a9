# Power-good glitches and early assertion

## Failure

Three faults were seen in the start-up transient of benches/ldo.sp (schematic):

- At ss_hot the internal node of the sg13g2_nor2_1 that combined the two window flags swung to -0.77 V, which put 1.91 V across a PMOS source and its well.
- pgood pulsed high for a moment at vin = 1.33 V, while the comparators were still without bias (tt).
- pgood rose at 7.9 us with the rail at 1.13 V (tt), and in a later version at 1.703 V (ss_hot).

## Cause

The NOR gate's stacked PMOS node floats while one input is high, and a fast edge on the other input pushes it below vss. The comparator second stages default to high when their tails are still off. The window compares the rail with twice vref, and vref itself was still rising behind the bias block's filter, so a rail at a fraction of its final value looked in range.

## Fix

The flags pull good_n down through a stack of hv NMOS devices and a single inverter drives pgood, so no lv node floats. The stack's current is limited to 4 uA against a 2 uA pull-up, and 3 pF on good_n rejects pulses shorter than about 1 us. A third comparator asserts only when vref exceeds a copy of ib in rppd, set to 0.975 of the final vref, so pgood waits until vref has settled. The window taps are at 0.975 and 1.025 of the rail.

| Corner | pgood after the end of the 10 us ramp (us) | Rail at pgood (V) |
|---|---|---|
| tt | 3.26 | 1.796 |
| ss_hot | 4.24 | 1.820 |
| ff_cold | 3.68 | 1.798 |

The figures come from the schematic, benches/ldo.sp at no load.

The 3 pF is now returned to vdd, so that good_n also starts high when vdd comes before vin (ldo-pgood-vdd-first.md). With it, the same bench now gives pgood 0.807, 1.836 and 1.332 us after the ramp at tt, ss_hot and ff_cold, with the rail at 1.791, 1.828 and 1.760 V.
