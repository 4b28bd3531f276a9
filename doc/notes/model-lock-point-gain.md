# Loop bandwidth judged at the mean VCO gain

## Failure

The model bench took Kvco in each band that serves 11.75 to 12.25 GHz as the band's mean gain over the pump window
(0.30 to 0.85 V), picked the pump code from it and read Icp at 0.575 V. The loop that calibration closes runs at the
local gain of its lock vctrl instead, which can lie well above or below that mean. At tt, band 6 gains 425 MHz/V
on average (11.9379 GHz at 0.30 V and 12.1714 GHz at 0.85 V), so the bench chose icp code 1, while calibration locks
12 GHz in band 6 at 0.497 V, where the gain is 550 MHz/V and the pump code is 0 (model bench before and after the
fix, tt, schematic). The old figures (3.88 to 4.24 MHz at tt) therefore did not follow the loop that calibration
closes.

## Cause

The varactor's tuning curve is S-shaped across the pump window. Its gain peaks near 0.5 to 0.6 V and falls toward
both ends, so a mean over the window hides both the steep middle and the flat ends. In the runs below the gain reaches
639 MHz/V between 0.499 and 0.575 V (ss_hot, band 1) and falls to 121 MHz/V between 0.323 and 0.379 V (ff_cold,
band 12).

## Fix

The bench now finds, at its corner, the lock points that calibration picks for 11.75, 12.0 and 12.25 GHz. It applies
the calibration's rules with each frequency as the target (`benches/tuning.py` on `benches/calibrate.py`). These are
the trim search, the band search with vctrl preset to vmid, the secant search for the lock vctrl and the vwin step
toward the centre. The local gain is a central difference over 40 mV about the lock vctrl. The pump code is chosen from
that gain, and Icp is measured with the pump held at the lock vctrl. The bench prints `loop_bw_mhz` and
`phase_margin_deg` once for each lock point, so the worst of the three is judged. Each band and vctrl is simulated only
once, and a corner takes 21 to 23 VCO runs and 6 to 8 minutes of simulator CPU.

## Results

Model bench, schematic, with Kvco and Icp from transistor runs at the corner. These runs preset vctrl through the loop
filter for the band search (see below).

| Corner | Target (GHz) | Band | vctrl (V) | Local Kvco (MHz/V) | icp | Icp (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.75 | 8 | 0.499 | 528 | 0 | 140.6 | 4.223 | 68.16 |
| tt | 12.00 | 6 | 0.497 | 550 | 0 | 140.6 | 4.417 | 67.59 |
| tt | 12.25 | 4 | 0.457 | 505 | 0 | 139.2 | 3.963 | 68.91 |
| ss_hot | 11.75 | 3 | 0.554 | 635 | 0 | 125.2 | 5.169 | 61.84 |
| ss_hot | 12.00 | 1 | 0.479 | 597 | 0 | 123.9 | 4.816 | 63.13 |
| ss_hot | 12.25 | 0 | 0.623 | 606 | 0 | 125.8 | 4.964 | 62.59 |
| ff_cold | 11.75 | 15 | 0.549 | 512 | 0 | 161.7 | 4.071 | 70.92 |
| ff_cold | 12.00 | 13 | 0.615 | 569 | 0 | 163.8 | 4.667 | 69.53 |
| ff_cold | 12.25 | 11 | 0.653 | 574 | 0 | 164.6 | 4.736 | 69.36 |

Both rows are met at every lock point. The worst bandwidth is 5.169 MHz at ss_hot, 0.6% inside the limit.

## Band-search probe

The band search's probe at vmid first fed vctrl through the 2 kOhm preset resistor with no capacitor to ground, so
vctrl swung 0.1 V either way at the tank frequency and the probe read the VCO 58 to 84 MHz below its frequency at
0.575 V. At ff_cold the search then ended one band above the target, and the vwin rule stepped back. The probe now
presets vctrl through the loop filter, as the pump's preset does on the chip. At tt band 6 reads 12.0421 GHz at vmid
against 12.0466 GHz with vctrl forced to 0.575 V (loop bench at tt, schematic), and at ff_cold the search ends in the
bands above without a step.

## Remaining risk

Frequencies between the three targets can lock anywhere from 0.38 to 0.77 V, and the three lock points do not bound
the gain there. From the secant probes of the runs made before the probe fix, the gain near 0.55 V at ss_hot is about 640 MHz/V, for
which the model gives 5.20 MHz at code 0. At ff_cold the gain below 0.42 V is 121 to 208 MHz/V, for which the model
gives 1.7 to 3.0 MHz at code 7 (about 310 uA, scaled from the code 4 run). These are estimates, not lock points.

A pump code chosen from the lock point holds the flat end at ff_cold within the limit down to about 210 MHz/V. It
can't help the steep middle, because code 0 is the floor and Icp x Kvco there is up to 33% above its nominal product.
You can bring both ends in by linearising the varactor, for example with two or three segments at staggered gate
bias, so that the gain varies less across the inner window. A pump DAC whose lowest code sits near 100 uA is the
smaller change if only the steep middle must be fixed.

## Later change

The pump code is no longer chosen from the local gain. The bench applies the code that the logic applies in the band,
from the generated pump table, and reads the gain in the oscillators' running state
(doc/notes/kvco-running-state.md). The table above is kept as the record of the runs that made it.
