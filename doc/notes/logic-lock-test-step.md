# Second code of the band probe's lock test

## Failure

The lock test's second code must move a free-running ring by three counts (3%) at every corner. The fine steps of the
ring tables run from 0.37% to 1.1% a code, so eight fine codes are needed at the top of the fine range, and eight codes
then move the ring by 3.2% at ss_hot's top codes but by up to 8.8% at ss_hot's middle codes. A locked ILFD whose VCO
sits more than the lock range less that move on the far side reads unlocked. With the plan's 4.5% lock range no probe
at ss_hot reads locked, and the sequence fails (case first_probe_narrow, a listed miss of the logic bench).

## Cause

The step in codes is fixed while the ring's step per code differs by two to one between corners and along the fine
range.

## Fix

A probe that reads unlocked is repeated five fine codes down and then up, each with its second code a further eight
codes out on its own side, which finds the VCO whenever the ILFD's lock range is 8% or more.

The lock test's second code now comes from the ring's own counts. Every fine trial of the trim search that counts 4 to
12 counts from target (400 ns window) is kept, the nearest one on each side, and the lock test moves to the one on the
side of the probe's count. A free-running ring then moves by at least three counts, and a VCO that the ILFD holds
near target stays within 4 to 12% of the new ring on its own side, inside a narrow lock range. Eight codes toward the
middle remain only for a search that counted no such code. A first attempt took any counted code at least four counts
away, which at 12.0 GHz at tt was the coarse code 12% below target, and a locked ILFD read unlocked there
(logic-lock-time.md).

With this, first_probe_narrow passes in the logic bench (lock 10.066 us from pgood on the ss_hot tables, this
branch) and is no longer a listed miss. The side probes' steps are still fixed codes.
