# Rail overshoot at start-up

## Failure

At no load the rail overshot to 1.936 V during the 10 us vin ramp (tt, benches/ldo.sp, schematic) and to 1.894 V at ss_hot after a first fix, above the 1.89 V limit that the vdd18 blocks are designed for. A 2 us soft start then removed the overshoot but left the rail at 1.33 V at 16 us (ss_hot).

## Cause

The amplifier could charge its 106 pF zero capacitor with only 10 uA, 0.1 V/us, so its output lagged while vref rose and then overshot once vref stopped. At no load only the 500 uA bleed and divider can pull the rail down, 0.6 V/ms on 800 pF. The 20 pF soft-start capacitor loaded the bias block's vref node through 100 kOhm and slowed vref itself.

## Fix

The amplifier has split 40 uA tails with 40 kOhm between the sources, so the slew current rises fourfold while Gm stays at 20 uS. The amplifier takes vref through 100 kOhm and 5 pF. The rail now peaks at 1.809 V at tt, 1.835 V at ss_hot and 1.798 V at ff_cold, at most 17 mV above its settled value (benches/ldo.sp, schematic).

## Cold start

With vin stepped from 0 in 100 ns, vdd present and the oscillators' 13.6 mA on the rail, pgood rises 9.2 us after
the step at tt (rail_start in benches/calibrate.py, schematic). The bandgap core takes about 5 us to leave its kick,
because its amplifier slews 2.2 pF with the 0.3 uA that the barely unbalanced core gives it, and the rail then follows
vref through the soft start and the amplifier's slew. The model bench prints the time at each corner.

A start-up aid in the bias block, a follower from vdd that lifted the core amplifier's output while the kick ran,
brought ready to 1.09 us and pgood to 7.21, 9.59 and 5.55 us at tt, ss_hot and ff_cold. It was removed again, because
it spiked vref to 2.24 V at 0.25 us at tt, raised the rail's start-up peak to 1.907 V at ss_hot in the 10 us ramp of
benches/ldo.sp (1.900 V in a cold start at no load), and kept the operating point of that bench from converging at
ff_cold with vin at exactly 0 V. The ldo bench's vin ramp now starts from 1 mV, with which its operating point
converged at ff_cold with the aid in place. With the aid, the times split as follows.

| Event after the step (us) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias ready | 1.09 | 1.44 | 0.96 |
| vref within 2.5% of its final value | 2.82 | 3.76 | 2.28 |
| reference check asserted | 3.09 | 3.62 | 2.89 |
| rail within 2.5% of its final value | 6.36 | 8.57 | 4.82 |
| undervoltage comparator asserted | 6.59 | 8.92 | 4.98 |
| pgood | 7.21 | 9.59 | 5.55 |

At tt the amplifier output takes until 1.7 us to cross the driver's dead zone to 0.65 V. The rail then rises only as
fast as the zero capacitor charges toward its 13.6 mA level of 1.18 V, at 20 uS times the error at the feedback node,
and the last 5% settles with a time constant near 0.8 us, close to the 0.66 us of the zero. The deglitch adds 0.62 us.
pgood can never rise before vref has settled within 2.5%, so no change to the regulator alone brings pgood below about
3 us at tt and 3.8 us at ss_hot. Every faster regulator start tried so far failed (ldo-boost-zero.md,
ldo-boost-output.md, ldo-boost-pair.md, ldo-boost-latch.md, ldo-soft-start-short.md, ldo-startup-mode-op.md).

These figures come from rail_start and from a copy of its deck with the inner nodes saved, through signoff sim on the
schematic, and the ramp peaks from benches/ldo.sp on the schematic.

## Faster bandgap and a 1 us soft start

The bandgap now presets its amplifier output during the kick and is ready 0.32, 0.46 and 0.23 us after a cold start
(bias-startup-preset.md). With the 0.5 us soft start the rail then reached 1.907 V in a cold start at no load at
ss_hot and 1.906 V in the 10 us ramp of benches/ldo.sp (1.859 V at tt), because vref arrived while the rail was
still held at 0 V by the driver's dead zone, and the zero capacitor had charged past its no-load level by the time the
rail caught up. The soft-start resistor is therefore 200 kOhm instead of 100 kOhm, for a 1 us filter.

| Soft start | Cold start at no load, ss_hot, rail peak (V) | Cold start with 13.6 mA, ss_hot, pgood (us) |
|---|---|---|
| 0.5 us (100 kOhm) | 1.907 | 10.03 |
| 0.75 us (150 kOhm) | 1.876 | 10.37 |
| 1 us (200 kOhm), applied | 1.840 | 10.77 |

With the 1 us filter the hand-run cold-start deck (a copy of rail_start with the inner nodes saved, schematic, this
branch) gives:

| Cold start | tt | ss_hot | ff_cold |
|---|---|---|---|
| pgood with 13.6 mA (us) | 8.23 | 10.77 | 6.42 |
| rail within 2.5% with 13.6 mA (us) | 7.44 | 9.77 | 5.75 |
| pgood at no load (us) | 4.92 | 7.26 | 4.58 |
| rail peak at no load (V) | 1.8035 | 1.8403 | 1.7974 |

benches/ldo.sp gives a ramp peak of 1.8036, 1.8361 and 1.7974 V (1.8082, 1.8332 and 1.7977 V before) and pgood 0.81,
1.82 and 1.30 us after the end of the ramp (3.26, 4.24 and 3.66 us before). Its operating points converge at every
corner, and the rail at 0 and 20 mA is within 0.01 mV of the committed design's. The bench took 20, 22 and 23 s of CPU
at tt, ss_hot and ff_cold.

Most of the time to pgood with the load is still the regulator's. At tt the amplifier output crosses the driver's
dead zone near 2 us, and the zero capacitor then charges toward its 13.6 mA level at the amplifier's slew and
linear rate, as described above.

## Dead-zone preset

A follower from vin lifted the zero capacitor to the level at which a one-finger copy of the driver carries 1 uA
(the driver about 30 uA, half its no-load current), enabled through a PMOS switch while the undervoltage comparator
reported a low rail, with a 150 uA limit from pref. In the cold-start deck pgood rose at 6.68, 9.13 and 5.13 us with
the 0.5 us soft start, and the 10 us ramp peaked at 1.888 V at ss_hot. In benches/ldo.sp the 20 mA operating point
at tt converged with the rail at 0 V, the bench stopped after its PSRR runs at tt and ff_cold, and gmin stepping
failed at ff_cold. The cause was not found, and the preset is not applied.
