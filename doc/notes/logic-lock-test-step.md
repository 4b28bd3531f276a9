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

Partly fixed. A probe that reads unlocked is repeated five fine codes down and then up, each with its second code a
further eight codes out on its own side, which finds the VCO whenever the ILFD's lock range is 8% or more (the ilfd
bench measures at least 10%). The step that the ring's own slope would give, from the counts of the trim search, is
not built.
