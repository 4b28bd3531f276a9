# ILFD layout: wiring on the ring and varactor nodes

## Failure

The first floorplan of layout/ilfd.py put the loads, varactors and switches in rows under the cap column, the resistors in a row above it, and the six ring tracks at 0.7 um pitch across the full width of the block. It passed DRC and LVS, but on Magic's extraction the free-running ring reached only 4.24 GHz at code 127 at tt, against 7.14 GHz on the schematic (ilfd bench, free runs of the calibration search). At ss_hot the top code gave 3.92 GHz, under the 4.0 GHz target, so the calibration could not reach its code.

## Cause

Each varactor, switch and gate node ran as a 90 um Metal3 line from its device up past its cap to its resistor, at 0.7 um from the next, and carried about 29 fF of wiring (extracted netlist). The varactor and switch nodes hang on the ring through their 56 to 112 fF caps, so this load reached the ring nodes as well. The ring tracks added another 19 fF of coupling to each neighbour, and the ring nodes carried 42 to 61 fF of wiring against the 10 fF that the schematic estimates.

## Fix

Each varactor and load now sits beside its cap, with its gate on the cap's bottom-plate tab, the coarse switches sit between their p and n caps, and the resistors stand in columns on the outer side of the cap column with only their far ends running to the buses. The ring tracks are 2 um apart and run only between the stages that they join (ring 3 on to the output caps). The varactor nodes now carry 5.9 to 6.0 fF of wiring, the switch nodes 7.5 to 10.2 fF, the gate nodes 3.6 fF, and the ring nodes 22 fF (rings 1 and 2) and 35 fF (ring 3, which also runs to the output caps), from the extracted netlist of commit 3547dca.
