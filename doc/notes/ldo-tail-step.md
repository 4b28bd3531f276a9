# Rail collapse when the VCO tail turns on

## Failure

When vco_en rises for the band search, the VCO's tail adds 4.54 mA to the 9.23 mA that the ring and buffer already draw from vdd18 (tt). In the regulator bench the rail then falls from 1.799 V to 1.206 V within 0.32 us, pgood is low from 2.96 to 5.43 us (the step comes at 2 us), and the rail takes 5.2 us to come within 2 mV of its end value. When the tail turns off again the rail rises to 2.33 V, and pgood is low again from 17.96 to 20.41 us (the step comes at 17 us). The other corners behave alike (doc/regulator.md).

The bench draws that step through a 100:1 hv NMOS mirror, a current sink that is harsher than the oscillators in two ways. The oscillators draw less as the rail falls, and about half of the tail's current arrives within 0.7 ns of vco_en and the rest over some 100 ns. The bench therefore also runs the step into a behavioural current on vdd18 that follows the rail as the oscillators' operating-point current does, scaled to their running current, and a hand-run at tt of a copy of the step deck gave the mirror the tail's slower second half.

| Load in the step deck (tt) | Rail low (V) | Rail high at turn-off (V) | pgood low (us) |
|---|---|---|---|
| mirror, whole step in 0.67 ns (regulator bench, commit 66c6419) | 1.206 | 2.327 | 2.96 to 5.43, 17.96 to 20.41 |
| set by the rail, whole step in 0.67 ns (regulator bench, commit 66c6419) | 1.518 | 2.209 | 2.95 to 7.32, 17.96 to 21.37 |
| mirror, 2.14 mA in 0.67 ns, the rest with a 110 ns time constant (hand-run) | 1.235 | not run | 2.97 to 5.49 |
| set by the rail with its table held above 1.9 V, two-part step as above, off at 12 us (hand-run) | 1.533 | 2.334 | 2.97 to 7.37, 12.96 to 15.52 |

The rail-set load takes the oscillators' operating-point current against a held vdd18 with vco_en low and high (9.03 and 13.09 mA at 1.798 V, 6.22 and 9.98 mA at 1.5 V at tt) and scales it to the running 9.23 and 13.77 mA. The two-part shape comes from the bench's load runs at tt. In a 16 ns run of the load deck with vco_en at 4 ns, the current averaged 11.33 mA from 6 to 7 ns and 11.52 mA from 15 to 16 ns against 13.77 mA running, a time constant near 110 ns. The slower second half raises the lowest rail by 29 mV with the mirror and by 15 mV with the rail-set load. Holding the rail-set table flat above 1.9 V, as the hand-run did, raises the peak at turn-off by 125 mV. Neither keeps pgood up. All of these are schematic runs on this branch.

An attempt to run the step into the oscillators themselves, held at rest, was dropped. The ILFD ring started from numerical noise within a few nanoseconds, and the run had reached only 0.36 us of 22 us at a 30 ps step when it was stopped.

## Cause

The loop is slow by design, to hold the supply rejection at 10 MHz (ldo-psrr.md). Above its 240 kHz zero the amplifier (20 uS) drives only 6.2 kOhm, so a rail error e gives 0.5 e at the feedback node, 0.062 e at the driver gate, 0.31 mS times e in the driver and 2.5 mS times e in the pass device. A 4.5 mA step needs about 1.8 V of error before the zero capacitor (106 pF) has been charged to the new driver level, and the 800 pF output capacitor alone carries the step at 5.7 mV/ns meanwhile. These figures are estimated from the sizes in blocks/ldo.sp. They agree with the runs, in which the rail's lowest point comes 0.3 us after the step and recovery takes about 5 us.

The logic in rtl/txclk_cal.sv lowers vco_en and returns to waiting for pgood whenever pgood falls. Read from the source and not simulated, the expected sequence is that the tail turns off about 1 us after it turned on, the rail overshoots to 2.2 to 2.4 V, and the trim search starts again once pgood returns, so the band search may never complete. The rail then lies well above 1.5 V, the rating that every sg13_lv device is held to. Whether the lv devices of the VCO, ILFD and buffer stay within it has not been run, since no bench runs the oscillators on the rail during the overshoot.

## Fix

The VCO's tail now runs whatever vco_en does, and a third npn13G2 on the pair's emitters takes its current straight
from vdd18 while vco_en is low (doc/notes/vco-tail-steering.md). The step in the oscillators' load at a vco_en edge
falls from 3.8 to 5.6 mA to a residual of -0.12 to +0.22 mA (hand-run decks on an ideal 1.8 V rail at tt, ss_hot and
ff_cold), most of it the buffer's and the ILFD's extra draw while the tank swings. No bench has yet run the
regulator through both vco_en edges with the oscillators on the rail, so whether pgood holds through the residual
is not known. The earlier attempt below was replaced by that design.

### Attempt: steering the tail at its drain

The tail device ran whatever vco_en did, with its source switch held on from the 1.2 V ladder tap (as the reference
diode's replica is), and its current went to the core through an lv NMOS switch gated by vco_en (200u/0.13u) or
straight from vdd18 through an hv NMOS switch (100u/0.45u) gated by the inverse of vco_en, which a level-shifting
inverter of hv devices on vdd18 made. Because the tail's gate and source no longer move when vco_en switches, its
current does not dip as it would if the tail itself were switched.

| Run (tt, schematic, a copy of blocks/vco.sp with the steering) | Result |
|---|---|
| VCO with its coil on an ideal 1.8 V supply, vco_en low, high from 4 ns, low from 14 ns (hand-run) | 4.211 mA with vco_en low, 4.123 mA running (10 to 14 ns), 4.241 mA after; the handover dips for under 0.6 ns, about 2 pC |
| the same with the tail switched at its source and a separate dummy copy of the tail on the same gate | 4.211 mA with vco_en low, but only 2.09 mA running at 10 to 14 ns, because the tail's source jump pulls its gate down through 1 pF of Cgs and the 20 ns gate filter restores it slowly |
| vco bench at tt with the steering | 10.918 to 13.082 GHz, 41.79% least overlap (10.926 to 13.080 GHz and 43.19% without it); the last run, the pushing run with vdd18 50 mV higher, stopped with "Timestep too small" at 14.5 fs |
| vco bench at tt with the steering and a 1 fs first step in every run | 13 of 49 runs stopped at their first step |
| the pushing run alone by hand, first steps of 14, 10, 7, 5 and 20 fs | all complete except the 7 fs one, at 12.0461 GHz |

The steering removes the load step (0.09 mA left against 4.5 mA). It is not applied because the vco bench's runs
then stop at their first step at some step sizes, which is the same start-up fragility of the varactors' induced
gate noise branch that doc/notes/ilfd-mismatch-start.md describes, and the bench's figures would be lost. The bench's
start must be made robust first.
