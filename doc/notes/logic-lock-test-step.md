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

## Side probes for the plan's 4.5% lock range

### Failure

On the tables of the drawn ILFD, first_probe_narrow (ss_hot, 510.4 MHz, lock range 4.5%) failed its band search on
every attempt and stood as a listed miss. Its first probe, band 8, runs 9.3% below target (0.907 of three times the
calibrated ring), outside the range, and so does band 4 at 0.949. The side probes sat 5 fine codes down (4.8% at
ss_hot's codes 107 to 112) and 8 codes further out (13.9%). Band 8 needs a pair of codes whose rings lie between 0.868
and 0.950 of target, and band 4 one whose outer code lies at 0.908 or above, so neither fixed pair held both.

### Cause

A side probe's two codes must both hold the VCO, so with a lock range L they cover only the VCOs between (1 - L)
times the inner ring and (1 + L) times the outer one. Steps fixed in codes move the ring by 0.45 to 1.25% a code
across corners and the fine range, so no fixed pair fits a 4.5% range everywhere, and one pair a side leaves gaps
whatever its size.

### Fix

A lock test that reads unlocked starts a walk (rtl/txclk_cal.sv, doc/calibration.md). The walk counts the calibrated
trim once the DAC has settled, then up to four codes down and four up in equal steps, and two neighbouring codes that
count within one of each other hold the VCO. Neighbouring pairs overlap as long as two steps stay under
2L / (1 + L), 8.6% for L = 4.5%. The step moves the ring by three counts at the slope that the trim search measured,
between the calibrated trim and the counted code furthest from it (the coarse code below target or the first fine
trial above it). With the slope 30% off, a step still moves a free-running ring by more than two counts and two steps
stay under 7.6% before the rounding to whole codes. The same slope gives the lock test's second code, four counts away on the side of the probe's count,
when the search counted no code 4 to 12 counts from target.

In first_probe_narrow the trim ends on code 112, and the slope from code 96 gives a step of five codes. The first probe,
band 8, and its lock test at code 118 read the free-running ring, and the walk counts codes 112, 107, 102 and 97
(4.8%, 4.1% and 3.9% apart, so two steps reach 8.6%, the limit for a 4.5% range). Codes 102 and 97 hold band 8's VCO.
Band 4's first count, taken while the DAC still moves from code 97, reads its VCO, bands 2 and 1 read theirs at
once, and band 0 is released. The case locks without a restart at 6.037 us from pgood with its trim 0.04% below
target (logic bench, attempt 6 of logic-lock-time.md). A walk in steps of four counts that started at the first side
code (attempt 2) failed, because band 4 fell between its pairs. The step is rounded up to whole codes and the ring's
slope near the trim can be steeper than its average from the counted code, so a step can exceed the nominal three
counts, as here, where the local slope was 20% above the average.
first_probe_narrow is no longer a listed miss. With a 4.5% range the walk reaches VCOs up to about 13% from target,
and a first probe further out than that would still fail. In the lock-time runs on the drawn ILFD's tables no probe
walks.
