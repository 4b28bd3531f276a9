# PFD of own flip-flops

The PFD no longer uses kit flip-flops or a kit reset gate. Each side is a rising-edge flip-flop with its data input tied high, made of two NAND latches: an arm latch that is set while the clock is low and cleared by the reset, and an output latch that is set on the clock edge when armed. The reset is a NAND of up and dn that drives the four reset inputs directly. The lock window keeps its function and its kit delay cells, but samples with D flip-flops of two NAND latches each.

Every NAND has a PMOS that holds its stack node at vdd while the ground-side input is low, so no internal node floats in either state. In both latches, the latch's own feedback node drives the ground-side input of each NAND, and the clock, set or reset drives the output-side input.

## Figures

These come from benches/pfd.sp (schematic), run on the PFD of the third attempt below, whose upb and dnb came from qb through minimum inverters: the pfd alone with the pump at code 3 as its load, ref and fb at 500 MHz through 50 ohm with 60 ps edges, 12 ns a run at a 2 ps step, 17 offsets from -800 to +800 ps. The stress is the largest over every sg13_lv device of the pfd, kit delay cells included, after the first 3 ns. Widths and delays are at zero offset, the reset is the low time of the reset line, and each bench run took about 9 minutes of CPU.

| Corner | lv stress | Worst device | Reset | up / dn width | ref to up |
|---|---|---|---|---|---|
| ss_hot | 1.310 V | xffb.xarm.xnb, gate to source, at -150 ps | 538 ps | 596 / 593 ps | 360 ps |
| ff_cold | 1.387 V | xddl4.xn, drain to source | 271 ps | 315 / 312 ps | 190 ps |

The bench was not run at tt on this design for lack of time. On the final design it was run at ff_cold only (see Final design at ff_cold). The same bench with the kit PFD of the previous design gives 1.657 V at ff_cold and -800 ps (XN5 of the feedback flip-flop), and at zero offset up widths of 416, 585 and 303 ps and ref-to-up delays of 224, 309 and 164 ps at tt, ss_hot and ff_cold. The new PFD is about 26 ps (ff_cold) to 51 ps (ss_hot) slower from edge to up and dn. Both sides move together, so this is a common delay and not a phase offset.

The largest stress left is the Miller bump of small inverters driven by fast edges, about 0.13 V above vdd, and it no longer depends on the phase offset.

The lock window flags these offsets (either sign):

| Corner | Flagged at | Not flagged at |
|---|---|---|
| ss_hot | 400 ps either way | 150 ps either way, and +200 ps |
| ff_cold | 120 ps | 100 ps |

## Final design at ff_cold

The PFD bench on the final design at ff_cold gives 1.4095 V over the 17 offsets, at -800 ps on the stack node of the feedback flip-flop's q NAND (xffb.xq, 0.15 V above vdd), and 1.387 V at every offset from -600 to +600 ps. The reset is 284 ps, up and dn are 327 and 324 ps wide at zero offset, ref to up is 190 ps, and the lock window flags 120 ps and not 100 ps either way. The cycles bench was not rerun on the final design.

## Attempt 1: output latch with its feedback on the ground side of q only

The first version had the same latches, with qb on the ground-side input of the q NAND and q on the output-side input of the qb NAND, two inverters between the reset NAND and the flip-flops, and ref and fb straight into the flip-flops. It gave 1.381 V at tt over all 17 offsets and 1.441 V at ff_cold over the 11 offsets from -800 to +100 ps that were run. The worst node was q itself, lifted to 1.38 V (tt) when the reset came while the clock was low (offsets of 600 ps and more). The qb NAND's upper NMOS had q on its gate while its drain (qb) and its stack node both rose, so the channel charge lifted q. At zero offset at ff_cold the reset NAND's own output rose to 1.42 V when up and dn rose together. The edge-to-up delay was 193 ps at tt and 142 ps at ff_cold, 31 and 22 ps faster than the kit PFD, and the up widths 489 and 358 ps, 72 and 54 ps longer.

## Attempt 2: feedback on the output side of both NANDs of the output latch

Moving qb to the output-side input of the q NAND removed the lift of q at reset, but at ff_cold qb was lifted to 1.448 V at every offset when q rose, by the same mechanism (7 offsets run). This attempt also added a clock buffer (an inverter of the kit flip-flop's clock size, then an inv_2 size) and took the reset straight from the NAND, which brought the edge-to-up delay to 191 ps and the up width to 331 ps at ff_cold, and two inverters in each lock-window clock path, which moved the ff_cold threshold above 100 ps.

## Fix

Both NANDs of the output latch now take the other latch node on their ground-side input, whose source sits at ground, and the set or reset on the output-side input. A latch node then only sees the gate-to-drain overlap of the device it drives, and neither q nor qb rises more than 0.13 V above vdd.

## Attempt 3: upb and dnb ahead of up and dn at the reset edge

The design of the fix above first took upb and dnb from qb, so they followed up and dn by one gate when the flip-flops set but led them by one gate at the reset, where qb moves before q. It met the stress at every corner (1.387 V at ff_cold in the PFD bench and 1.3873 V at ff_cold in the cycles bench, both on xddl4.xn), but the pump bench at tt gave a net charge of 7.84 fC a cycle at code 3 and 11.59 fC at code 7, against 0.45 fC with the kit PFD, although up and dn were equally wide to 2 ps. The pump's make-before-break drivers were trimmed with the kit flip-flop, whose two outputs keep one order at both edges. upb and dnb are now taken from up and dn through one more inverter, so they follow by one gate at both edges.

## Pump net charge

The pump bench (benches/pump.sp as signoff runs it, schematic, 40 ps largest step) gives these net charges in fC a cycle, the largest over codes 0, 3 and 7. The last column is the final design, whose first output inverters are the kit flip-flop's output size (0.74u and 1.12u) and which gave code 0, 3 and 7 figures of 0.24, -0.82 and -1.81 fC at tt, -1.46, -2.23 and -2.63 fC at ss_hot, and 1.70, 0.15 and -0.61 fC at ff_cold.

| Corner | Kit PFD | upb from qb | upb from up, minimum inverters | Final |
|---|---|---|---|---|
| tt | 0.45 | 11.59 | 3.39 | 1.81 |
| ss_hot | 0.40 | not run | not run | 2.63 |
| ff_cold | 0.91 | not run | 1.96 | 1.70 |

The final design's up width at zero offset in the same bench is 452, 625 and 338 ps at tt, ss_hot and ff_cold, against 422 and 317 ps at tt and ff_cold with the kit PFD. Its net charge is two to seven times the kit PFD's. The pump's make-before-break drivers were trimmed for the kit PFD's edges and have not been trimmed again.

## Start-up

With both clocks low, the operating point leaves the reset loop (flip-flop, up, reset NAND, flip-flop) at mid-rail, and the first clock edge then sets both flip-flops at once before they reset. In the bench this took the first fb edge at negative offsets, so -600 ps was measured as +1400 ps. The bench now starts with both flip-flops clear (.ic on qup and qdn). The loop benches do not set these nodes.
