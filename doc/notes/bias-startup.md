# Bandgap core slow to start

## Failure

With vin ramped from 0 to 2.5 V in 10 us, vref was still at 0.603 V at 14.9 us against 0.886 V at the operating point, and ready had not risen by 20 us (tt, benches/bias.sp, schematic). After a first change the core started at tt, but at ss_hot vref was still 169 mV low at 14.9 us and ready rose 4.6 us after the ramp.

## Cause

The core amplifier output had to slew about 0.74 V into a 20 pF compensation capacitor. The start-up kick gave the core only a fraction of its current, and at low current the two core nodes sit almost at the same voltage, so the amplifier saw little input and charged its output at about 40 mV/us.

## Fix

The compensation capacitor is 2.2 pF, which keeps the crossover near 0.5 MHz, below the 1 MHz pole of the mirror gate line. The amplifier pair runs at gm/ID 6 instead of 20, so it slews three times faster for the same crossover. The kick device is 0.5/2 um instead of 0.5/5 um, about one unit of current. ready now rises 0.50 us before the end of the ramp at tt, 1.08 us after it at ss_hot and 1.47 us before it at ff_cold (benches/bias.sp, schematic). vref overshoots to 0.942 V for a moment as the amplifier takes over from the kick. The regulator's soft start hides this from vdd18.

The kick has since been joined by a preset of the amplifier output, which brings ready to 0.32 us after a cold start at tt (bias-startup-preset.md).
