# Ripple rejection at the ss_hot trough

## Failure

With the current-mirror gate drive and a 600 pF output capacitor, the ss_hot run gave 19.4 dB of rejection at 10 MHz and 20 mA at the 2.325 V trough, against 26 dB (benches/ldo.sp, schematic). One driver variant could not carry full load and the rail fell to 1.57 V at 20 mA.

## Cause

Four paths each added ripple, found by AC-grounding the feedback node, the amplifier output and the pass gate in turn:

- The earlier 4 mm by 0.5 um pass device had 5.5 mS of output conductance at the trough, where it sat only 0.18 V inside saturation. With its gate AC-tied to vin it alone left the ripple 18 dB below the input.
- The driver's gate-drain capacitance carried gate ripple back into the amplifier output, which has a high impedance.
- The gate-drain overlap of the 10 mm pass device pulls its gate toward the quiet output. The diode that holds the gate to vin must swamp it.
- Loop gain near 10 MHz arrives late in phase, so it adds to the ripple instead of removing it. Each halving of the amplifier gain above its zero gained about 0.7 dB.

The low rail came from a 50 um driver with 300 Ohm of degeneration, which needed more gate drive than the amplifier output can reach.

## Fix

The pass device is 10 mm by 0.8 um (1.3 mS at the trough). A cascode with its own bias keeps gate ripple off the driver drain. The diode is 1/8 of the pass width. The amplifier gain above its zero is 0.12 V/V, so the loop crosses below 1 MHz. The output capacitor is 800 pF. The driver is 600 um wide with 150 Ohm of degeneration.

| Corner | PSRR at 10 MHz, 20 mA (dB) | PSRR at 10 MHz, no load (dB) | Pass saturation margin at the trough (V) |
|---|---|---|---|
| tt | 28.2 | 35.5 | 0.41 |
| ss_hot | 27.2 | 38.1 | 0.23 |
| ff_cold | 27.5 | 33.4 | 0.57 |

The figures come from the schematic, benches/ldo.sp at each corner, with vin 50 mV below its corner value. Note that the ss_hot margin is about 1 dB. A smaller diode ratio buys 0.3 dB per step and costs driver current.
