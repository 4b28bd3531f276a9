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

The filter fault still reruns every calibration run of the model bench. A run digest over the subcircuits that a deck reaches, together with the filter's zero as a subcircuit of its own, would let the calibration decks share their runs with the clean tree, because those decks hold vctrl. That is not built.
