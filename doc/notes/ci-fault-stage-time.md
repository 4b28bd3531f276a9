# CI time in the fault stage

## What failed

The CI run of fecdb91 took 110 minutes on 8 cores. 85 of them were the spec stage and 24 the fault stage. The landing after it, on 25debaf, did not finish within CI's 120 minutes. Its log stops during txclk's fault stage. That commit had raised the ilfd bench's minutes from 12 to 30, so the four ilfd runs that had timed out beside the other benches now ran to their end.

## Cause

signoff runs the faults after the spec stage. It gives each fault an equal share of the configuration's workers: two of seven for three faults. Each fault reruns its row's bench at every corner, so a bench of three corners runs in two rounds.

| Fault | Bench | Time a corner in the spec stage of fecdb91 |
|---|---|---|
| VCO band capacitor bit 3 drawn as bit 2 | vco | 10 to 16 min from the run folder's first to last file |
| Loop filter R1 at a quarter | model, whose calibration runs all contain the filter | 6 to 8 min of its own CPU, and no run is shared with the clean tree |
| Trim comparison reversed | logic | under 1 min |

Which fault ended last in the 24-minute fault stage was not recorded. In the CI run of e8b4196, without the band fault, the fault stage still took 20 minutes (1174 s), so the filter fault's model bench sets most of it.

## Fix

The band fault is no longer planted. In its place is a regulator slip: the zero capacitor drawn at half its side. It is caught by rail_phase_margin in the ldo bench, which runs in seconds. Hand-runs of the ldo bench on a patched copy (schematic, on 25debaf) gave 30.6, 29.5 and 31.5 degrees at no load at tt, ss_hot and ff_cold, against the 45-degree limit.

Two other slips were tried in the same runs. The output capacitor at a tenth of its area raised the margin to 76 to 127 degrees, so it is no fault for this row. The zero resistor at a tenth of its length gave 18 to 20 degrees.

The filter fault is no longer planted either, and the run store no longer takes every cell into each digest. A run's digest now covers the deck's lines outside any subcircuit, the subcircuits that its instances reach (through other subcircuits and every included netlist, the kit's standard cells among them) and the kit's model files by name, size and date. A change to a block then leaves every run of a deck without that block in the store.

In place of the filter fault is a pump slip: the bias diode drawn with one 10 uA finger instead of two, so Icp nearly doubles. It is caught by loop_bandwidth in the model bench. That bench reaches the pump only through its Icp runs, 2 ns decks of the bias block and the pump, so its calibration runs come from the clean tree's store. The table gives `signoff sim` of the model bench on the schematic at each corner, first on a copy of 884e9c0 and then on a second copy with the patch applied and the first copy's build/runs, one run at a time. CPU is the user time of the whole command.

| Corner | Clean runs made | Clean CPU, wall | Patched runs made (from the store) | Patched CPU, wall | Icp clean, patched | Loop bandwidth clean | Loop bandwidth patched |
|---|---|---|---|---|---|---|---|
| tt | 34 | 335 s, 5.6 min | 6 (28) | 9.6 s, 10 s | 120 to 121 uA, 226 to 228 uA | 3.071 to 3.656 MHz | 6.195 to 7.125 MHz |
| ss_hot | 32 | 308 s, 5.2 min | 6 (26) | 11.2 s, 12 s | 107 to 108 uA, 201 to 203 uA | 4.055 to 4.553 MHz | 7.292 to 7.949 MHz |
| ff_cold | 32 | 333 s, 5.6 min | 6 (26) | 9.5 s, 10 s | 139 to 142 uA, 261 to 264 uA | 3.569 to 3.839 MHz | 7.198 to 7.632 MHz |

The slip also takes the phase margin to 51.8 to 54.1 degrees at ss_hot. In the CI run of b901a50 the fault stage took 44 s, with 3 of 3 faults caught.
