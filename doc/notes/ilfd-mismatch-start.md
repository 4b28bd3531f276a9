# ILFD bench start under mismatch

## Failure

Mismatch sample 3 of the ilfd bench at tt (schematic) stopped in the free run at trim code 66 with "timestep too small" at 25 fs. ngspice named xdut.xs3.xcv3p.1, the inner node of the cap_cmim that couples varactor segment 3 to ring3_p. The error voids the run, so ilfd_low_mismatch and ilfd_high_mismatch had no value. The bench itself carried on without a frequency for code 66 and settled on code 67 at 4.067 GHz, 1.7% above the 4 GHz target. Samples 1, 2 and 4 ran to the end.

## Cause

Every transient of the bench starts from the operating point. The varactors are sg13_lv_nmos devices with rfmode=1, which the kit models with PSP 103 with induced gate noise on (SWIGN = 1). At the operating point the NOII branch of that noise network holds about -18.6 in the segment 4 varactors at code 66, where the gate sits 0.93 V above vfine, and the first time step resets it to about -0.04. This drives the internal gate node of each segment 4 varactor from 1.19 V to about 2.5 V. Within the first picosecond varactor4_p rises by 0.19 V and ring3_p by 94 mV, and in the code 67 run the branch was back near its operating value after about 10 ps. The jolt appeared at both codes examined (66 and 67 of sample 3). The held value grows with the gate-to-vfine voltage (about -1.1 in segment 1 at code 66), so low fine codes are hit hardest. The kick source is not involved, because the code 66 run fails in the same way without it.

ngspice takes a hundredth of the print step as the first step, which is 25 fs in the free runs. At code 66 of sample 3 that step put varactor4_p at 1.216 V at once, and the next step did not converge at any size down to 3e-24 s. The size of the jolt does not depend on the first step. Sample 3 at code 66 alone gave these results (ilfd bench free run, schematic):

| First step (fs) | Result | Peak of varactor4_p in the first 40 ps (V) |
|---|---|---|
| 25 | stopped at 25 fs | |
| 20 | 4.02737 GHz | 1.380 |
| 10 | 4.02737 GHz | 1.380 |
| 5 | 4.02733 GHz | 1.380 |
| 1 | 4.02737 GHz | 1.379 |
| 0.1 | 4.02735 GHz | 1.380 |

A start that keeps the varactors out of inversion removes the jolt, but it moves slow nodes. Ramping vdd18 from 0 V in 0.2 ns left the output common mode about 0.5 V high at 2.5 ns, because the 250 fF output coupling recharges slowly, and code 66 then ran at 4.536 GHz. Holding the varactor gates at 0 V for the operating point left segment 4 at 0.39 V at 2.5 ns, because one ladder tap recharges six gates, and code 66 ran at 5.22 GHz. Neither start is usable within the bench's 2.5 ns and 5 ns windows.

## Fix

Every transient of the bench uses a print step of 0.1 ps, so the first step is 1 fs. The largest step is unchanged (2.5 ps in the free runs, a fiftieth of the injection period in the lock runs), so step control follows the jolt in small steps and then grows as before. If you add a transient to the bench, give it the same first step.

All four samples now complete. Sample 3 runs code 66 at 4.027 GHz and settles on code 65. At the same code, free-running frequencies moved by at most 0.0017% against the runs with the 25 fs first step, in the nominal runs at the three corners and in the four samples.

| ilfd bench, tt, schematic | Code | fcal_ghz | lock_low_ghz | lock_high_ghz | lv_stress_v |
|---|---|---|---|---|---|
| nominal | 69 | 4.01212 | 10.8327 | 13.2400 | 1.26496 |
| sample 1 | 71 | 4.01512 | 10.8408 | 13.2499 | 1.26696 |
| sample 2 | 52 | 3.98114 | 10.7491 | 13.1378 | 1.31401 |
| sample 3 | 65 | 3.99182 | 10.7779 | 13.1730 | 1.29055 |
| sample 4 | 82 | 3.98400 | 10.7568 | 13.1472 | 1.19696 |

| ilfd bench, nominal, schematic | Code | lock_low_ghz before | lock_low_ghz after | lock_high_ghz before | lock_high_ghz after |
|---|---|---|---|---|---|
| tt | 69 | 10.8329 | 10.8327 | 13.2402 | 13.2400 |
| ss_hot | 111 | 10.7844 | 10.7844 | 13.1809 | 13.1809 |
| ff_cold | 10 | 10.7851 | 10.7851 | 13.1818 | 13.1819 |

## Lock edges at the search limit

The lock search steps 5% at a time for locksteps steps (10% with locksteps = 2) and bisects an edge only after a probe that does not lock. In every run above both sides still locked at 10%, so lock_low_ghz and lock_high_ghz are the search limits and the range is at least that wide. The midpoint of the two limits is zero by construction, so the bench prints centre_offset_pct only when it found both edges. For each side that reached its limit it prints a plain line instead, for example "ilfd: no upper lock edge, the search stopped at its +10% limit".
