# Detailed routing time in the flow

## Failure

The flow bench took 34.6 minutes on one core (signoff sim on commit 0ba44af), 29 of them in detailed routing. A
Metal3 spacing violation at the fb pin stayed open until the router's 21st pass.

## Cause

The pin placer put every pin that it set on the left edge on any free Metal3 track. Each Metal1 rail ends under the
core ring in a via stack from Metal1 to TopMetal1, and the outer ring (VDD) lies 1.26 um inside the left edge, so
every VDD rail leaves Metal2 to Metal5 pads beside the pins. In run a below fb sat on the track just under one of them
(pin at y 158.24 to 158.44 um, the stack's Metal3 pad at 158.66 to 158.86 um from x 1.36 um).

That pin kept the router going from its fifth pass to its 21st, but most of the time went to the first passes. On this branch, with the settings of
0ba44af, pin access took 2.5 minutes in global routing and 2.9 minutes again in detailed routing, and the first pass
took 9.9 minutes and left 1,819 violations, 1,578 of them on Metal2. The router then repeats whole passes over the
block as long as violations remain. Two things loaded Metal2:

- Global routing put 66 mm of wire on Metal2 and 4.5 mm on Metal4, so Metal2 carried the long vertical runs as well
  as every Via1 landing of the cells' Metal1 pins.
- The cells abut, so pin access works out its patterns over rows of neighbours (2,424 groups in global routing,
  4,361 with the padding below), and neighbouring pins compete for the same Metal2 tracks.

## Fix

flow/config.mk places the pins on the top and bottom edges only (PLACE_PINS_ARGS), where the ring carries no via
stack below TopMetal2. flow/fastroute.tcl takes 70% of Metal2's capacity and 50% of Metal3's from global routing
(30% elsewhere as before), which moves the long runs to Metal4 and Metal5. CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT keep one site free on either side of every cell. No rule, layer or check of the
router is changed.

## Attempts

Each run below starts from synthesis on this branch with the fb clock at 1.5 ns. Times are wall time on one core.

| Run | Change | Pin access in global routing | First pass | Later passes |
|---|---|---|---|---|
| a | settings of 0ba44af | 152 s | 9.9 min, 1,819 violations | stopped in the second pass |
| b | pins on the top and bottom edges, Metal2 adjustment 0.7 | 169 s | 6.2 min, 1,033 violations (4.8 min of CPU) | 5.4 min, 272 violations; stopped in the third pass |
| c | b, one site of padding, Metal3 adjustment 0.5 | 44 s | 3.4 min, 994 violations | 3.5 min (208), 3.0 min (109), 1.3 min (0) |

In run c global routing ends with 55% of the reduced Metal2 capacity in use and 14% of Metal4, and detailed routing
takes 12.4 minutes in all, with no violation after its fourth pass and no antenna violation. Of the 208 violations
left after its second pass (a rerun of that step that stopped there), 127 are Metal2 spacing errors, 105 of them
within one net, and 81 are shorts between two nets, 80 of them on Metal2. The passes that clear them are the
time that remains. The bench run on commit af96ba6 repeats run c: 17.3 minutes in all, 12.4 of them in detailed
routing.
