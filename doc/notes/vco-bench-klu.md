# VCO bench stopped by KLU in the band fault

## Failure

With `.option klu` in benches/vco.sp, the band fault's copy of the VCO (bit 3 drawn at the size of bit 2) stopped
at tt in the CI run of 6fa3a24: "Timestep too small" at 14 fs on the supply's measuring source (vmvco), so
band_overlap gave no value and the fault counted as not caught. The same deck by hand, with the kit's start-up file,
stops in the same place in its last transient (the pushing run, vdd18 50 mV higher), after all 48 band runs.

## Cause

KLU factors the first steps after the operating point differently from the default sparse solver, and on this
deck's pushing run it takes a step it can't recover from. The gain in speed was not there either: run by hand side
by side at tt, both solvers reached the same band run at the same time (about 10 s of CPU a transient).

## Fix

The bench runs with the default solver again. The faulted deck then completes at tt with the band edges of
11.5045 to 13.1762 GHz and a least overlap of -129.75% (the fault is caught), in about 9 minutes of one core.
