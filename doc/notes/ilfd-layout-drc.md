# ILFD layout: first DRC run

## Failure

The first GDS from layout/ilfd.py had 153 errors in the kit's KLayout deck, as signoff runs it: 63 of M2.d, 12 of M3.d and 54 of M4.d (least metal area), 12 of Cnt.c (Activ enclosure of Cont), 12 of M2.e (space beside a wide Metal2 line), one of M2.b once the coarse-bit inverters were added, and two of LU.b after the second floorplan moved the inverters up beside the switch buses.

## Cause

The kit's via_stack cells leave 0.29 by 0.2 um pads on the layers between the two ends of a stack, which are under the 0.144 um2 least area where no wire joins them. The p-well ties had a tenth contact 0.04 um from the end of their Activ. The base and collector lines of the npn13G2 pairs were 0.24 um wide and 0.235 um from the emitter's Metal2, where M2.e asks for 0.24 um beside a line wider than 0.195 um. The second inverter's source line came 0.2 um from the first inverter's, and in the second floorplan the inverters' NMOS lay more than 20 um from the substrate rail.

## Fix

Every stack gets 0.4 um square pads on its middle layers, the ties have nine contacts, the base and collector lines are 0.2 um wide, the second inverter sits 0.4 um higher, and each inverter has its own substrate tie on its NMOS source. DRC was clean at commit 58d9d7b and again at 3547dca.
