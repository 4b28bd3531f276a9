# PFD reset stress

This note records the kit PFD's overstress and a reset gate that was simulated for it but not applied: it closed the
reset gate's overstress, yet the kit flip-flops themselves reach the 1.5 V limit in lock at ff_cold and 1.65 V during
acquisition, and the candidate raised the pump's net charge at tt. The PFD has since been rebuilt from its own
flip-flops (see PFD of own flip-flops).

## Failure: 1.564 V in the reset NAND

The cycles bench (schematic) gave an lv stress of 1.564 V at ff_cold, 1.498 V at tt and 1.404 V at ss_hot, all in the kit NAND (sg13g2_nand2_1, inputs up and dn) that reset the flip-flops. The project holds every sg13_lv device to 1.5 V between any two terminals.

A PFD stress bench repeats these figures. It contains the pfd and the charge pump (20 uA bias, code 3, output held at 0.575 V), with ref and fb at 500 MHz through 50 ohm with 60 ps edges. Each run lasts 22 ns at a 1.67 ps step with trapezoidal integration, and the stress is taken after the first 3 ns. At 0 ps offset it gives 1.564 V at ff_cold, 1.499 V at tt and 1.404 V at ss_hot (schematic). The stress lies between drain and source of the upper NMOS (XN0, between the output and the middle node), not across the lower one.

## Cause

When the reset ends, up and dn fall together, so both NMOS of the stack turn off at the same time. Their channel charge and gate overlap pull the floating middle node down to -0.31 V at ff_cold (-0.30 V at tt, -0.27 V at ss_hot). At -40 C only junction leakage restores the node, and it is still at -0.23 V when the next cycle starts. The NAND output returns to vdd, so the upper NMOS carries vdd plus 0.3 V.

## Candidate fix

The flip-flop reset (rstd) comes from a sg13g2_nand2b_1 (xrst). Its plain input is dn, which drives the NMOS next to ground. Its inverting input takes the complement of up from a sg13g2_inv_1 (xrsti), and the cell's own inverter turns that back into up for the NMOS next to the output. When the reset ends, up and dn fall together, and the ground-side NMOS turns off two inverter delays before the output-side one. In that time the middle node of the stack follows the rising output, so it is never left more than 0.06 V below ground. The NAND drives both reset pins directly, and the two inversions ahead of it take the place of the two delay inverters that followed the old NAND.

The inverter presents the same gate widths to up (1.12 um PMOS, 0.74 um NMOS) as the NAND input presents to dn, and upb and dnb carry no new load. This keeps the lock-window thresholds and the pump's edges close to what they were.


With the nand2b_1 the middle node stays between -0.06 V and 1.0 V at every corner. The largest stress left in the reset gate is on the cell's internal inverter node, which the rising upn and rstd edges lift 0.19 V above vdd at ff_cold.

These figures come from the PFD stress bench (schematic) at offsets of 0, +/-100 and +/-500 ps, and each is the largest over the five offsets:

| Corner | Reset gate before | Reset gate after | Whole pfd after | Overlap before | Overlap after |
|---|---|---|---|---|---|
| tt | 1.501 V | 1.390 V | 1.440 V | 400 ps | 372 ps |
| ss_hot | 1.404 V | 1.311 V | 1.430 V | 570 ps | 527 ps |
| ff_cold | 1.565 V | 1.450 V | 1.503 V | 288 ps | 268 ps |

Overlap is the shortest time that up and dn are both above vdd/2. It is shorter than before when dn is the later edge, because dn reaches the NAND without the two inverters, and 15 to 27 ps longer when up is the later edge. It stays far above the 150 ps that avoids a dead zone. The whole-pfd figures are set by the kit flip-flops (see below).

The lock window keeps the figures in doc/notes/pfd-lock-window.md. The check used the same bench with 25 fF stand-ins in place of the pump, 12 ns a run:

| Corner | Flagged, before and after | Not flagged, before and after |
|---|---|---|
| tt | 120 ps either way | 100 ps either way |
| ff_cold | 80 ps either way | 0 ps |
| ss_hot | none up to 150 ps | 150 ps either way |

In these runs the time from the lagging side's falling complement (upb or dnb) to the sampling clock grew by 0.2 to 3.2 ps, so every threshold moved by that much towards larger leads.

## Pump net charge

Note that benches/pump.sp integrates the pump current with a 40 ps time step, and that step moves the net charge by up to 0.8 fC. With the step limited to 5 ps, the same deck gives these figures in fC per reference cycle (code 3 at 1 ps, which differs from 5 ps by under 0.005 fC):

| Code | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| 0 | 0.342 | 0.262 | 1.334 | 1.256 |
| 3 | -0.145 | -0.249 | 0.881 | 0.793 |
| 7 | -0.526 | -0.668 | 0.393 | 0.279 |

The change shifts the net charge by 0.08 to 0.14 fC downwards at every code, which lowers the largest figure at ff_cold (1.33 to 1.26 fC) and raises it at tt (0.53 to 0.67 fC). The pump bench itself, as signoff runs it with the 40 ps step, gives the figures below. Its net charge follows the step more than the circuit: the nand2_1 alternative below, within 0.05 fC of the old design at 5 ps, gives 1.09 fC at tt and 1.85 fC at ff_cold there.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| net_charge_fc | 0.448 | 0.973 | 0.914 | 0.732 |
| worst_match_pct | 0.427 | 0.427 | 1.651 | 1.651 |
| reset_ps | 422 | 433 | 317 | 326 |
| preset_jump_mv | 3.51 | 4.17 | 3.01 | 2.88 |

## Other reset gates tried

The same nand2b_1 with its inverting input on upb needs no extra inverter, but upb and dnb then carry the extra load (with a mirror copy for symmetry). That moved the pump's code-3 net charge at tt from -0.15 to -0.37 fC (5 ps step). Without further dummy loads on up and dn it also moved the lock threshold at ss_hot by 1.5 ps, enough to flag 150 ps. A nand2_1 with one input tied high in place of the inverter kept the pump's net charge within 0.05 fC, but made the reset 30 to 55 ps longer when up is the later edge, and at ss_hot and -500 ps that put 1.469 V on the feedback flip-flop (see below). A nor2_1 with one input tied low gave 1.425 V in the reset gate at ff_cold and 1.457 V on the same flip-flop.

## Open: stress inside the kit flip-flops

Even with the candidate reset gate, the largest stress in the pfd is inside the kit sg13g2_dfrbp_1. Its master latch holds its state through stacked devices whose middle nodes float, and when a stack turns off these nodes are pumped beyond the rail in the same way, by about 0.2 V at ff_cold. The largest flip-flop stress at each offset, with the NAND (before) and with the candidate (after):

| Offset | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| 0 ps | 1.433 V | 1.434 V | 1.343 V | 1.344 V | 1.495 V | 1.495 V |
| +/-500 ps | 1.439 V | 1.440 V | 1.376 V | 1.430 V | 1.502 V | 1.503 V |
| +/-800 ps | 1.590 V | 1.584 V | 1.502 V | 1.498 V | 1.655 V | 1.649 V |

At 0 and +/-500 ps the worst device is XP6 of a lock-window flip-flop, except at ss_hot and +/-500 ps, where it is XN5 of the leading reference or feedback flip-flop (the feedback flip-flop at -500 ps after the change). At +/-800 ps it is XN5 of the reference or feedback flip-flop. The +/-800 ps rows come from the bench with 25 fF stand-ins, 12 ns a run.

XN5 rises when the leading flip-flop is reset while its clock is already low. Three NMOS of its master stack (clock, feedback and reset) are then off at once, and the node between them falls to -0.49 V at ff_cold. A sweep at ff_cold (stand-ins, 100 ps steps, before the change) shows this from 700 ps of offset on, where it gives 1.51 V, and 1.65 V from 800 ps. At ss_hot the reset is long enough that this starts near 500 ps, which is why that row is sensitive to the reset length. Offsets of this size occur during acquisition. The cycles bench starts in lock, so it does not see them.

The 1.45 V aim is therefore not met by the flip-flops, and at ff_cold the 1.5 V limit is exceeded at large offsets. The reset gate does not change this. It needs a flip-flop whose stack nodes cannot float when the stack turns off.
