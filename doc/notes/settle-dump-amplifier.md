# Settling run slower than the model

## Failure

The settling run (settle bench, schematic) replaces the VCO, the ILFD and the dividers with a phase integrator
fitted at the corner and keeps the bias block, PFD, pump, loop filter and vwin as transistors. It applies a 200 ps
reference step and judges the last 50 reference cycles, which begin where the model's step response has settled
under 15 ps. lock_corners_settle allows 25 ps. The runs of the committed bench give these figures (CPU time of
the whole bench, calibration included).

| Corner | Model settles in | lock_error_ps | model_error_pct | Bench CPU |
|---|---|---|---|---|
| tt | 48 cycles | 41.945 (not met) | 16.68 | 612 s |
| ss_hot | 81 cycles | 12.876 | 15.86 | 759 s |
| ff_cold | 45 cycles | 33.541 (not met) | 12.95 | 725 s |

At tt and ff_cold the run's error is still -44 ps and -34 ps when the judged cycles begin, while the model's is
under 15 ps. Both runs then settle to within 10 ps of zero. At ss_hot the slower filter (R1 6.7 kOhm, C1 about 220 pF)
makes the model settle in 81 cycles, and the run has caught up by then.

## Cause

The pump steers each source into its dump node while its switch to out is off, and a unity-gain amplifier
(cpump_ota, 10 uA tails) holds dump at the output voltage. While fb leads by 200 ps, the up source runs into dump
for 200 ps longer each cycle than the down source. That is 28 fC a cycle at tt, 14 uA on average, more than the
amplifier can sink, so dump rises instead of following vcp down. At tt it sits 29 mV above vcp after one stepped
cycle and 78 mV above it (0.53 V against 0.45 V) after eight. The steering pairs switch make-before-break, so at
each change of path both switches of a pair conduct for a moment and part of that difference is shared into out.

The pump then delivers 25.2 fC in the first stepped cycle at tt, where Icp times the error and the pump's 0.6 fC
offset at zero error give 27.5 fC. From the tenth cycle on it delivers 79% of Icp times the error. This was read
from the charge on the filter's capacitors in each reference cycle, and the up and down pulses are 406 ps and 604 ps
wide, so the PFD applies the whole error. A run with a 2 ps largest step instead of 5 ps gives the same charge to
0.02 fC, so the deficit is not a numerical one. With four copies of the dump amplifier (attempt 3) the pump delivers
86 to 90% of Icp times the error, so the amplifier accounts for about half of the deficit. The rest was not traced.

The VCO's tuning curve adds to the lag. vctrl falls 49 mV below the lock point, where the fitted gain is 447 MHz/V
against 551 MHz/V at lock. The model's filter and pump with the fitted cubic in place of the straight line (a
Python integration of the same equations, not a bench) leave -22 ps at cycle 48 instead of the linear model's
-14 ps. The run leaves -44 ps there, and -34 ps in attempt 3.

The whole transistor loop saw net up charge for about 15 ns after its start, with the feedback 200 ps early, and
put it down to the pump's replica loop starting from its operating point. The settling run starts the pump from
its running state, and its charge still falls short after the step by what dump shares into out. The dump
amplifier may therefore be part of what the whole loop saw, although the whole loop's waveforms were not examined
for it.

## Attempts

| Attempt | Change | tt lock_error_ps | tt model_error_pct |
|---|---|---|---|
| 1 | first fb edge 1.0 ns after the start, where the operating point sees fb at mid-rail | 28.067 | 12.48 |
| 2 | first fb edge 0.75 ns after the start, with fb low, and the PFD's nodes preset to their state between edges | 41.945 | 16.68 |
| 3 | as 2, with four copies of the dump amplifier in parallel in a copy of the pump (not applied) | 32.014 | 12.48 |

Attempt 1 had a bench fault. The PFD started with dn high, vcp fell 53 mV before the first reference edge and
vctrl sat 35 mV low at the step, so its figures do not describe the loop. Attempt 2 is the bench as committed.
Attempt 3 ran the same deck with the fits of attempt 2 and a changed copy of the pump's netlist. It is a check of
the cause, not a change to the pump.

## Fix

Not made. The dump amplifier must sink and source at least the average steering current at the largest phase error
that the loop must settle, about Icp x 200 ps / 2 ns = 16 uA at ff_cold, with margin. That alone brings tt to about
32 ps, so the remaining pump deficit and the varactor's curvature must be addressed as well (the model bench's note
on the lock-point gain describes a linearised varactor). Each is a change to a block, which its own bench, the
reference spur and the loop runs must then judge again.
