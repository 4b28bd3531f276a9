# Rail overshoot at start-up

## Failure

At no load the rail overshot to 1.936 V during the 10 us vin ramp (tt, benches/ldo.sp, schematic) and to 1.894 V at ss_hot after a first fix, above the 1.89 V limit that the vdd18 blocks are designed for. A 2 us soft start then removed the overshoot but left the rail at 1.33 V at 16 us (ss_hot).

## Cause

The amplifier could charge its 106 pF zero capacitor with only 10 uA, 0.1 V/us, so its output lagged while vref rose and then overshot once vref stopped. At no load only the 500 uA bleed and divider can pull the rail down, 0.6 V/ms on 800 pF. The 20 pF soft-start capacitor loaded the bias block's vref node through 100 kOhm and slowed vref itself.

## Fix

The amplifier has split 40 uA tails with 40 kOhm between the sources, so the slew current rises fourfold while Gm stays at 20 uS. The amplifier takes vref through 100 kOhm and 5 pF. The rail now peaks at 1.809 V at tt, 1.835 V at ss_hot and 1.798 V at ff_cold, at most 17 mV above its settled value (benches/ldo.sp, schematic).

## Cold start after the bandgap start-up aid

With vin stepped from 0 in 100 ns, vdd present and the oscillators' 13.6 mA on the rail, pgood rises 7.21 us after the step at tt. The start-up has not been changed since the fix above, because every faster start tried so far failed (ldo-boost-zero.md, ldo-boost-output.md, ldo-boost-pair.md, ldo-boost-latch.md, ldo-soft-start-short.md, ldo-startup-mode-op.md).

| Event after the step (us) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias ready | 1.09 | 1.44 | 0.96 |
| vref within 2.5% of its final value | 2.82 | 3.76 | 2.28 |
| reference check asserted | 3.09 | 3.62 | 2.89 |
| rail within 2.5% of its final value | 6.36 | 8.57 | 4.82 |
| undervoltage comparator asserted | 6.59 | 8.92 | 4.98 |
| pgood | 7.21 | 9.59 | 5.55 |

At tt the amplifier output takes until 1.7 us to cross the driver's dead zone to 0.65 V. The rail then rises only as fast as the zero capacitor charges toward its 13.6 mA level of 1.18 V, at 20 uS times the error at the feedback node, and the last 5% settles with a time constant near 0.8 us, close to the 0.66 us of the zero. The deglitch adds 0.62 us. Note that pgood can never rise before vref has settled within 2.5%, so with the present bias block no change to the regulator brings pgood below about 3 us at tt and 3.8 us at ss_hot.

The faster vref also brought back an overshoot at no load. In the 10 us vin ramp of benches/ldo.sp the rail now peaks at 1.857 V at tt, 1.907 V at ss_hot and 1.797 V at ff_cold, and in a cold start at no load at 1.859 V, 1.900 V and 1.831 V. At ss_hot both are above 1.89 V.

The pgood times come from rail_start in benches/calibrate.py, and the events and the cold start at no load from a copy of its deck with the inner nodes saved, all through signoff sim on the schematic. The ramp peaks come from benches/ldo.sp on the schematic. Its vin ramp starts from 1 mV, because at ff_cold the operating point with vin at exactly 0 V does not converge in the bias block's start-up kick.
