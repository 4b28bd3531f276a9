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
86 to 90% of Icp times the error. The rest of the deficit is also the amplifier's: in the step deck below, an ideal
follower on dump (a unity-gain controlled source) lets the pump deliver 22.1 to 22.7 fC a cycle at tt. With the
0.74 fC that the pump delivers at zero error taken out, that is about 97% of the 23.7 to 24.0 fC that code 2's
static current gives at vcp = 0.45 to 0.50 V.

The VCO's tuning curve adds to the lag. vctrl falls 49 mV below the lock point, where the fitted gain is 447 MHz/V
against 551 MHz/V at lock. The model's filter and pump with the fitted cubic in place of the straight line (a
Python integration of the same equations, not a bench) leave -22 ps at cycle 48 instead of the linear model's
-14 ps. The run leaves -44 ps there, and -34 ps in attempt 3.

The whole transistor loop saw net up charge for about 15 ns after its start, with the feedback 200 ps early, and
put it down to the pump's replica loop starting from its operating point. The settling run starts the pump from
its running state, and its charge still falls short after the step by what dump shares into out. The dump
amplifier may therefore be part of what the whole loop saw, although the whole loop's waveforms were not examined
for it.

## Step deck

A hand-run deck, kept as benches/dev/pump_step.sp up to commit a16f228 and removed since because no bench or target ran it, runs the pump alone at code 2 on an ideal 20 uA bias, with ideal drives in place of the
PFD, into the loop filter started at rest at 0.50 V (or 0.45 V). The down drive leads the up drive by 200 ps in every
cycle, and both end together 404 ps after the up edge. The deck prints the charge into the filter and the average of
dump minus vcp in each reference cycle. The first six cycles carry most of the step's correction, so the table gives
their sum, and cycle 11 shows the state once vcp has moved. A second hand-run deck (not committed) held out on an
ideal source, stepped it by 20 mV and then drew 20 uA from dump, to judge the amplifier's settling and offset at
0.30, 0.45, 0.60 and 0.85 V at each corner.

## Attempts

| Attempt | Change | Run | Figure |
|---|---|---|---|
| 1 | first fb edge 1.0 ns after the start, where the operating point sees fb at mid-rail | settle bench, tt | 28.067 ps, model 12.48% |
| 2 | first fb edge 0.75 ns after the start, with fb low, and the PFD's nodes preset to their state between edges | settle bench, tt | 41.945 ps, model 16.68% |
| 3 | as 2, with four copies of the dump amplifier in parallel in a copy of the pump (not applied) | settle bench, tt | 32.014 ps, model 12.48% |
| 4 | earlier amplifier (10 uA tails), reference for the step deck | step deck, tt, from 0.45 V | -118.29 fC in cycles 0 to 5, -18.25 fC in cycle 11, dump 61.5 mV above vcp |
| 5 | ideal follower on dump | step deck, tt, from 0.45 V | -131.39 fC, -21.84 fC, 0 mV |
| 6 | two stages: the matching amplifier, then an NMOS output stage of 40 uA, 1 pF Miller capacitor with 4 kOhm, 2 pF on dump | step deck, tt, from 0.45 V | -125.92 fC, -21.66 fC, +4.8 mV; pump supply 46 uA above attempt 4 |
| 7 | as 6 with an 80 uA output stage and 0.7 pF with 2 kOhm | step deck, tt, from 0.45 V | -128.51 fC, -22.05 fC, -0.5 mV; 88 uA above attempt 4 |
| 8 | as 6 with 1 pF on dump and 0.5 pF | step deck, tt, from 0.45 V | -128.73 fC, -22.15 fC, -0.7 mV |
| 9 | as 7 with 1 pF on dump and 0.35 pF (not applied) | step deck, tt, from 0.45 V; follower deck | -131.17 fC, -22.35 fC, -3.2 mV; in the follower deck dump sits 96 mV below out at 0.85 V at tt and 119 mV below it at ff_cold, since the output's gate sits near 0.5 V and starves the NMOS pair |
| 10 | as 9 with a PMOS output stage of 80 uA (32u, L=1u) over an 80 uA NMOS sink, 0.35 pF with 2 kOhm | follower deck, every corner | offset within -0.8 to +3.1 mV at tt from 0.30 to 0.85 V, but 22 to 31% overshoot on the 20 mV step |
| 11 | as 10 with 0.7 pF and 4 kOhm | step deck, tt and ff_cold, from 0.50 V | -129.10 fC and -128.81 fC (ideal follower -134.31 and -134.92, earlier amplifier -122.71 and -119.21) |
| 12 | as 11 with 0.5 pF | step deck, tt, from 0.50 V | -129.77 fC |
| 13 | as 12 with the PMOS output at 16u, L=0.5u (applied) | step deck, tt, from 0.50 V | -130.70 fC; follower deck with out at 0.30 and 0.50 V: 3% overshoot at tt, 4 and 9% at ff_cold, 2 and 18% at ss_hot |
| 14 | attempt 13 in the settling run | settle bench, ff_cold | 20.100 ps, model 9.95% (29.13 ps and 16.06% in the CI run of d3ab6ea) |
| 15 | attempt 13 in the settling run | settle bench, tt | 13.164 ps, model 9.96% (26.99 ps and 16.72% in the CI run of d3ab6ea) |
| 16 | attempt 13 in the settling run | settle bench, ss_hot | 21.528 ps, model 6.41% (15.90 ps and 13.19% in the CI run of d3ab6ea) |

Attempt 1 had a bench fault. The PFD started with dn high, vcp fell 53 mV before the first reference edge and
vctrl sat 35 mV low at the step, so its figures do not describe the loop. Attempt 2 is the bench as committed.
Attempt 3 ran the same deck with the fits of attempt 2 and a changed copy of the pump's netlist. It is a check of
the cause, not a change to the pump. Attempts 4 to 13 are hand-runs of the step and follower decks on the schematic.
Their step-deck figures come from a generated copy of the step deck that took the inverter from the kit's netlist,
and the committed deck gives 130.65 fC for attempt 13 where that copy gave 130.70 fC.

## Fix

The dump amplifier (`cpump_dump` in blocks/cpump.sp) is now a two-stage follower. Its first stage is the matching
amplifier itself (complementary pairs with 10 uA tails), with its inputs swapped. A PMOS common-source stage drives
dump against an NMOS sink of eight 10 uA bias fingers (80 uA), with a 0.5 pF Miller capacitor and 4 kOhm in series.
The dump capacitor is 1 pF instead of 2 pF, so that the output pole lies well above the crossover. The output stage
sinks 80 uA against the 16 uA that a 200 ps error steers at ff_cold, and sources as much as its gate asks for.
The PMOS output holds the first stage's output near the PMOS mirror's level, which leaves the NMOS pair room at
the top of the pump window (attempt 9, with an NMOS output, left dump 96 mV low at out = 0.85 V).

In the step deck from 0.50 V at tt the pump now delivers 130.65 fC over the first six stepped cycles, against
122.71 fC with the earlier amplifier and 134.31 fC with an ideal follower, and its supply rises by about 75 uA
(374 uA against about 300 uA over the deck's 24 cycles). The settle bench (this branch, behavioural
VCO and dividers fitted at the corner, every other block as transistors) gives these figures.

| Corner | lock_error_ps | model_error_pct | Error at the end | Bench CPU |
|---|---|---|---|---|
| ff_cold | 20.100 | 9.95 | -9.5 ps | 1813 s, of which 637 s in the settling run |
| tt | 13.164 | 9.96 | +4.1 ps | 1423 s, of which 400 s in the settling run |
| ss_hot | 21.528 | 6.41 | +16.9 ps | 1669 s, of which 609 s in the settling run |

At ss_hot the figure is worse than the 15.90 ps of the earlier amplifier in the CI run of d3ab6ea, and the error
still stands at +16.9 ps at the end of the run. The error overshoots zero about 60 cycles after the step and peaks
near +21.5 ps, and the model follows the run within 6.41%, so the pump now delivers the charge that the model's slower
loop at ss_hot overshoots with. This was read from the bench's cycle table and not traced further. The loop, cycles, model, jitter and coldstart benches, which all contain the pump, were not run either.
The error of -9.5 ps at the end at ff_cold is the loop's static offset there, which was -9.1 ps with the earlier
amplifier (doc/notes/settle-pump-code.md).

The pump bench at tt (this branch, schematic, 663 s of CPU) gives the same static currents as before to 0.01 uA
(82.38, 142.56 and 221.30 uA up at codes 0, 3 and 7 at 0.575 V, worst match 0.770%), so the pump-code table stands.
It gives a reference spur of -83.45 dBc at code 2 (lock vctrl 0.5009 V, 554.5 MHz/V), and a net charge of 1.81,
0.92, 0.51 and -0.77 fC a cycle at codes 0, 2, 3 and 7 with the edges in phase, against 1.68, 0.97, 0.62 and
-0.47 fC with the earlier amplifier (doc/notes/pump-range.md). The pump draws 372.8 uA at code 2 in that bench.
The mismatch samples were not run.

The first stage leaves a systematic offset, because its NMOS mirror's output sits at the PMOS output's gate level.
In the follower deck dump sits 1.4 mV above out at 0.50 V at tt, 3.8 mV above it at ff_cold and 0.5 mV below it at
ss_hot, and 8.6 mV above it at 0.30 V at ff_cold. In the same deck dump wanders by 10 to 20 mV with out held at
0.60 V at tt and at 0.75 V at ff_cold, with the earlier amplifier and with that of attempt 11. At ff_cold and 0.75 V the matching loop rings there
(rep swings by up to 50 mV with a period near 8 ns, attempt 11's amplifier). The matching loop was not changed and
this was not examined further.
