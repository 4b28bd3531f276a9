# PFD lock window detector

## Design

The lock window flag (lockwin) comes from two D flip-flops of the PFD's own NAND latches. Each is clocked by one of up or dn after a delay (a sg13g2_dlygate4sd1_1 and four inverters) and samples the complement of the other side. If the other side has not risen by then, its flip-flop stores a one. The flag is the NAND of the two inverted outputs, so it holds for a whole reference cycle and is updated once a cycle.

| Corner | Flagged at | Not flagged at |
|---|---|---|
| ss_hot | 400 ps either way | 150 ps either way, and +200 ps |
| ff_cold | 120 ps either way | 100 ps either way |

These figures come from the PFD bench (schematic), in a phase-offset sweep of the pfd with the pump at code 3 as its load, on the PFD whose upb and dnb came from qb (the third attempt in the note PFD of own flip-flops). The sweep was not run at tt on this design. The threshold follows the gate delay of the corner, so it is above 150 ps at ss_hot, as it was with the kit flip-flops. At ss_hot and -200 ps the flag stood at 0.70 V when it was read at the end of the run; that waveform was not examined. In lock the loop sits near zero offset at every corner, so the flag stays quiet there.

With the kit flip-flops of the previous design and two inverters after the delay cell, the thresholds were these: flagged at 120 ps and not at 100 ps at tt, flagged at 80 ps and not at 0 ps at ff_cold, and nothing flagged up to 150 ps at ss_hot. With the same two inverters the own flip-flops flagged 100 ps and not 60 ps at tt and ff_cold (first version of the PFD of own flip-flops), so two more inverters were added.

## Failure 1: no flag below 300 ps

The first detector took up XOR dn, delayed it through an inverter chain and ANDed the two, then caught the result in a flip-flop. In the tt sweep it never flagged an offset of 300 ps or less. The up and dn edges are about 150 ps from 10% to 90% with the pump load, so the XOR output of a 160 ps difference peaked at 0.75 V and never switched the AND gate. The sampling detector above replaced it, because it compares levels at a clock edge and does not depend on a narrow pulse surviving a gate.

## Failure 2: flag stuck high at zero offset

With only two inverters in the sampling clock path, the flag stayed high at every offset in the tt sweep, including zero. The sampled complement (dnb) settles one gate after dn, and two inverters gave less delay than that plus the flip-flop's own setup time, so every sample read a stale one. Adding the delay cell in front of the inverters moved the threshold to between 100 and 120 ps at tt.
