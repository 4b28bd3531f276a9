# Slow regulator start into the running load

## Failure

With the oscillators' load set by the rail (12.4 mA at 1.806 V with vco_en low at ss_hot), pgood rose 16.10 us after
a cold start at ss_hot (locktime bench, schematic, stopped once the cold start had been judged). A hand-run copy of
the bench's rail_start deck with the inner nodes saved (ss_hot, the bench's load curve, schematic) gave the same
16.10 us and split the time as follows.

| Event after the step, ss_hot (us) | Time |
|---|---|
| bias ready | 0.47 |
| zero capacitor at 0.6 V, the driver's dead zone | 3.91 |
| rail at 50% | 4.33 |
| reference check asserted | 4.74 |
| rail at 90% | 10.62 |
| rail at 97.5% | 14.90 |
| undervoltage comparator asserted | 15.44 |
| pgood | 16.10 |

## Cause

The rail crossed the dead zone in about 4 us and then approached its target with a time constant of 3 to 4 us.
Into a load that grows with the rail (about 7 mS near 1.8 V), a small step of amp_out moves the rail only a little,
so the rail follows the zero capacitor, which charges at the amplifier's 20 uS times an error that shrinks with the
rail. The error at fb was still 62 mV at 12 us. vref itself settles slowly at ss_hot (0.866 V at 4 us, 0.900 V at
8 us, 0.904 V final), and the 1 us soft start adds its own lag to that.

## Fix

A second pair, on its own 10 uA tail, compares fb with vref_soft. Its fb-side current meets a 5.8 uA sink, and only
the excess is mirrored 16 times out of the amplifier's mirror diode (amp_load). The amplifier output is then pushed up
as by a larger Gm, with the zero resistor still in the path, while fb lies about 20 mV or more below vref_soft
(ss_hot, read from the hand-run cold start). In regulation the pair's 5 uA stays below the sink, the mirror is off
and the loop is unchanged. Nothing is latched or switched, so every operating point converges, and the boost fades
continuously, so nothing steps when it stops. The soft start returns to 0.5 us (100 kOhm), because the boost keeps
the zero capacitor from charging ahead of the rail. The applied design is attempt p below.

| Run (schematic) | Committed | Boost (p) |
|---|---|---|
| locktime bench, ss_hot, pgood after a cold start (us) | 16.098 | 8.949 |
| locktime bench, ss_hot, lock_time_us | | 16.293 |
| locktime bench, tt, pgood after a cold start (us) | | 6.454 |
| locktime bench, tt, lock_time_us | | 13.366 |
| locktime bench, ff_cold, pgood after a cold start (us) | | 4.815 |
| locktime bench, ff_cold, lock_time_us | | 12.043 |
| locktime bench, ss_hot, vco_en rise, vdd18 within 2 mV after (us) | 5.37 | 5.52 |
| locktime bench, ss_hot, vco_en fall, vdd18 within 2 mV after (us) | 5.58 | 5.57 |
| hand-run cold start at no load, rail peak at tt, ss_hot, ff_cold (V) | 1.8035, 1.8415, 1.7974 | 1.8067, 1.8262, 1.7980 |
| hand-run cold start at no load, pgood at tt, ss_hot, ff_cold (us) | 4.91, 7.33, 4.56 | 4.38, 5.17, 3.63 |

In every hand-run cold start pgood rose once, except the committed design's no-load start at ss_hot, where it rose
at 5.87 us, fell and rose again at 7.33 us. The locktime bench's 16.293 us is 8.949 us to pgood and 7.344 us of
calibration and lock in the logic (310 s of simulator CPU). With attempt o (below) it gave pgood at 8.841 us and
lock_time_us 16.185.

benches/ldo.sp gives every row at tt, ss_hot and ff_cold. The committed design's figures are in parentheses.

| ldo bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| rail at 0 and 20 mA (V) | 1.8035, 1.7965 (same) | 1.8164, 1.7972 (1.7971) | 1.7974, 1.7920 (same) |
| phase margin at 20 mA (deg) | 60.35 (60.38) | 57.84 (57.86) | 62.01 (62.05) |
| crossover at 20 mA (MHz) | 0.719 (0.720) | 0.438 (0.437) | 0.929 (0.930) |
| PSRR at 10 MHz, 20 mA (dB) | 28.232 (28.209) | 27.190 (27.188) | 27.499 (27.455) |
| PSRR at 10 MHz, no load (dB) | 35.538 (35.517) | 38.128 (38.116) | 33.394 (33.359) |
| vin current at no load (uA) | 1134.1 (1113.7) | 1020.6 (1002.5) | 1264.4 (1241.3) |
| dropout (V) | 0.146 (same) | 0.2696 (0.2697) | 0.1076 (same) |
| ramp peak (V) | 1.8077 (1.8035) | 1.8270 (1.8363) | 1.7974 (same) |
| pgood after the end of the ramp (us) | 0.05 (0.81) | 1.03 (1.84) | 0.70 (1.33) |

## Attempts

Every attempt was a hand-run copy of the locktime bench's rail_start deck at ss_hot, with and without its load,
stopped at 20 us. Those with a figure in the last column were also run in benches/ldo.sp at ss_hot through signoff
sim, where the committed design gives 27.188 dB of PSRR at 10 MHz and a crossover of 0.437 MHz at 20 mA.

| Attempt | pgood with load (us) | Peak at no load (V) | ldo bench at ss_hot |
|---|---|---|---|
| a: excess current from a PMOS mirror on vin into the zero capacitor, 11 uA threshold on a 20 uA tail, 2 times, 1 us soft start | 9.68 | 1.9125 | |
| b: as a, 4 times | 9.01 | 1.9617 | |
| c: excess sunk from amp_load, 4 times, 1 us soft start | 9.62 | 1.8166 | PSRR 27.156 dB, crossover 0.522 MHz |
| d: as c, 8 times | 9.06 | 1.8168 | |
| e: as c, 0.5 us soft start | 7.83 | 1.8239 | PSRR 27.167 dB, crossover 0.521 MHz |
| f: as e, 8 times | 6.97 | 1.8231 | PSRR 27.138 dB, crossover 0.579 MHz |
| g: as f, 11.5 uA threshold | 8.19 | 1.8253 | PSRR 27.170 dB, crossover 0.453 MHz |
| h: as f, 12 uA threshold | 9.22 | | PSRR 27.177 dB |
| i: as f on a 10 uA tail from its own diode, 5.8 uA threshold | 8.97 | 1.8261 | PSRR 27.167 dB |
| l: as i, 10/0.5 um output | 10.72 | | PSRR 27.186 dB |
| m: as i, output on the mirror's cascode source | 9.03 | 1.8262 | PSRR 27.170 dB |
| n: as i, short devices (1.25/0.5 um diode, 10/0.5 um output) | 9.49 | 1.8270 | PSRR 27.185 dB |
| o: as n, 16 times (0.63/0.5 um diode) | 8.84 | 1.8262 | PSRR 27.185 dB |
| p: as o at half the width (0.32/0.5 um diode, 5/0.5 um output), applied | 8.95 | 1.8262 | PSRR 27.190 dB |

Injecting into the zero capacitor (a, b) overshot at no load for the reason found in ldo-boost-zero.md. Sinking from
amp_load acts through the zero resistor, so the boost adds proportional drive as well and the no-load start no longer
overshoots. A threshold at 1.1 times the half-tail (c to f) left the boost partly on at 20 mA at ss_hot, where fb
sits about 10 mV low, so the crossover rose by up to 32% and PSRR fell by up to 0.05 dB. With the boost held off by
a higher threshold, PSRR still fell by 0.017 dB, and it recovered when the output device was taken off amp_load
(27.197 dB), so the 40 um long-channel output's drain capacitance was the cause. A separate tail bias (i) changed
nothing. 1 pF from that bias to vin (27.136 dB), the output on the mirror's cascode source (27.170 dB) and a 1 us
soft start with the boost off (27.161 dB) were worse.

The remaining time to pgood at ss_hot is the boost's dead zone and the reference itself. In the hand-run cold start
of attempt p, vref reaches 97.5% of its final value near 4.8 us, fb still lies 26 mV below vref_soft at 7 us with
the boost almost off, and the undervoltage comparator asserts at 8.29 us. A faster start needs a narrower dead zone,
which leaves the boost on at full load, or a faster settling bandgap.
