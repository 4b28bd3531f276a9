# Input ripple on vref

## Failure

In the first regulator runs (tt, the benches/ldo.sp circuit at vin = 2.45 V and 20 mA, schematic), a probe on vref showed 10 MHz ripple only 11.6 dB below the vin ripple. It was one of the reasons why the first regulator rejected input ripple by about 2 dB.

## Cause

The mirror gate line is held by the diode of the core amplifier and by the amplifier's NMOS, which returns to vss. Above the loop bandwidth the gate did not follow vin, so every mirror output, the ladder current among them, carried ripple. vref comes straight from the 90 kOhm ladder, and the regulator copies it to vdd18.

## Fix

A 5 pF cap_cmim from the mirror gate to vin holds the mirror vsg at high frequency. vref ripple at 10 MHz is now 24 dB below the vin ripple, and the regulator takes vref through its own 100 kOhm and 5 pF soft-start filter, which leaves 52 dB at the amplifier input (tt and ss_hot, the benches/ldo.sp circuit at no load, schematic). A 20 kOhm and 5 pF filter on vref inside the bias block worked as well, but the ladder charged it slowly and delayed pgood by about 1.6 us, so it was removed.

The soft-start resistor is now 200 kOhm (ldo-startup.md). The 52 dB above comes from the 100 kOhm filter and has not been run again.
