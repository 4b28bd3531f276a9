# pgood asserted before vin

## Failure

In the coldstart bench's vdd-first run, pgood was high from the time vdd passed half its level (0.50 us) until 1.79, 2.52 and 1.38 us at tt, ss_hot and ff_cold, while vin was still at 1 mV or only just rising (vin rises from 1.5 us). It then fell and rose again once the rail was up. The logic starts its trim search on pgood, so this window walked it into a false attempt before the real start.

In the same runs the bias block's ready flag rose and fell 49 times at tt and 63 times at ff_cold between about 1.7 and 6 us, before the bandgap's start-up preset (bias-startup-preset.md) was built. This was seen with a 10 ns ceiling on the time step.

## Cause

pgood is an inverter on vdd driven from good_n, which sits on 3 pF. The capacitor was returned to vss, so when vdd rose good_n started at 0 V, and only the 2 uA pull-up from vdd charged it, because the comparators that would hold it low run from vin. The inverter read good_n as low, and pgood was high, for the 1 to 2 us that the pull-up took to reach the inverter's threshold. The 3 pF filter rejects short pull-downs of a charged good_n, but it could not reject its own charging at power-up. The same window opened when both inputs rose together and when vdd came while the rail was still rising.

## Fix

The 3 pF capacitor is returned to vdd instead of vss. At power-up it carries no charge, so good_n rises with vdd whichever input comes first, and pgood stays low until the comparators pull good_n down. With vdd steady the filter keeps its time constant, and the pull-down and pull-up currents are unchanged. A fall of vdd in operation takes good_n below vss until the junctions on it clamp it (-0.56 V at tt and -0.45 V at ff_cold in the hand-run below), and no two of good_n, pgood, vdd and vss are then further apart than vdd itself (1.26 V at ff_cold).

A stronger pull-up of good_n that the comparators release would need a PMOS on vdd with its gate on a node of the vin domain, so it could hold good_n only once vdd is above the hv threshold. The capacitor's return needs no device and acts from the first millivolt.

The coldstart bench now judges pgood in both runs. The rail counts as up once vdd18 is within 0.975 of its final level and vin has reached its rated minimum of 2.375 V. pgood counts as high above half of vdd once vdd reaches 0.3 V, because below that the inverter's devices are off and pgood follows vdd through their capacitance only (up to 0.17 V). Each run prints when pgood first rises, the rail at that moment and how often pgood rises, and fails if pgood is high while the rail is not up.

## Results

The coldstart bench with the capacitor on vdd (schematic, ILFD extracted) passes at every corner, and pgood rises once in each run.

| Corner | Run | pgood first high (us) | vdd18 then (V) | Share of its final level |
|---|---|---|---|---|
| tt | vdd first | 12.945 | 1.772 | 0.987 |
| tt | vin first | 17.255 | 1.800 | 1.002 |
| ss_hot | vdd first | 16.695 | 1.777 | 0.990 |
| ss_hot | vin first | 17.265 | 1.796 | 0.997 |
| ff_cold | vdd first | 10.424 | 1.769 | 0.987 |
| ff_cold | vin first | 17.241 | 1.795 | 1.002 |

The bench's lv stress is 1.318, 1.220 and 1.352 V at tt, ss_hot and ff_cold, from 113, 119 and 142 s of simulator CPU.

In the vin-first runs the rail is up long before vdd arrives at 17 us, so pgood rises with vdd as it passes 0.3 V. The same bench at tt on the former netlist (capacitor on vss, hand-run of benches/coldstart.py) fails with "pgood high from 0.252 to 1.779 us (up to 1.200 V) while the rail was not up", and its pgood then rises again at 12.945 us, the time of the fixed run.

The ldo bench (schematic) gives pgood 0.807, 1.836 and 1.332 us after the end of the vin ramp at tt, ss_hot and ff_cold, with the rail at 1.791, 1.828 and 1.760 V. At tt it gave 0.805 us with the capacitor on vss, and at ss_hot the figures are the same. Its rows hold (rail 1.797 to 1.804, 1.797 to 1.816 and 1.792 to 1.797 V, phase margin at least 60.4, 57.9 and 62.1 deg), and its lv stress is 1.200, 1.140 and 1.260 V.

A hand-run deck of the bias block and the regulator alone (1 pF on the rail, no load, 10 ns step, judged as the coldstart bench judges) covers the other orders at every corner. With both inputs rising together, and with vdd arriving 1 us after vin while the rail still rises, pgood first rises at 4.92, 5.87 and 4.57 us at tt, ss_hot and ff_cold with the rail at 0.988 to 1.009 of its final level. With the capacitor on vss the same deck held pgood high at tt from 0.253 to 1.765 us (together) and from 1.255 to 2.765 us (vdd late).

A rail that falls in operation is reported after the filter, as before the fix. When vin drops to 1.6 V, the rail leaves its window and pgood falls 0.95, 1.62 and 0.59 us later at tt, ss_hot and ff_cold (0.95 us at tt with the capacitor on vss). When vin is removed, pgood falls 0.93 and 0.57 us after the rail leaves its window at tt and ff_cold.

## Open

At ss_hot in the same hand-run deck with both inputs together, pgood rises at 5.87 us, falls 50 ns later and rises again at 7.34 us, while the rail is within its window (1.834 V against 1.816 V final). The overvoltage comparator trips as the rail overshoots through 1.833 V against a vref that still settles at 0.891 V. The ldo bench's first rise at ss_hot (11.836 us at 1.828 V) is such a pulse, with either connection of the capacitor: the hand-run deck with the bench's vin ramp gives a rise at 11.83 us, a fall at 12.10 us and a rise at 13.09 us. The coldstart runs at ss_hot, with the top level's load on the rail, show a single rise.

In every vdd-first coldstart run the bias block's ready flag is high for 70 to 100 ns at about 0.25 us, while vin is still absent, and rises for good at 1.83, 1.97 and 1.73 us at tt, ss_hot and ff_cold.
