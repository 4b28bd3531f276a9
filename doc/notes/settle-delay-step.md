# Divider delay at twice the VCO step

## Failure

The settle bench's divider delay run (the whole deck with the filter held, the oscillators started by the kicks)
was given a largest step of 3.33 ps, twice the VCO step, to save CPU. At tt it read 640.42 ps against 640.46 ps
at 1.67 ps, in 3952 time points instead of 6635. At ss_hot (`signoff sim` of the settle bench on commit 1267cfe)
the three feedback edges after 5 ns gave 772.6, 648.0 and 648.6 ps, so the steadiness check stopped the bench.

## Cause

The first of those edges still came from the dividers' start. At 1.67 ps this edge falls before 5 ns at ss_hot,
which is why the edges are taken from 5 ns on. At 3.33 ps the start reaches past 5 ns. How the step delays the
start (the tank's growth from the kicks or the ILFD's pull-in) was not examined.

## Fix

The divider delay run is back at the VCO step. A shorter or coarser run would need a start that does not depend
on the step, such as the oscillators' running state, and has not been tried.
