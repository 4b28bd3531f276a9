# Fine trim DAC offset and slope

## Failure

The first DAC gave vfine = 0.230 V at code 0 and 0.968 V at code 31, an LSB of 23.8 mV against 25 mV (tt, benches/bias.sp, schematic).

## Cause

The binary sinks subtract from a 10 uA current into 97.5 kOhm. They work with their drains on vfine, which is 0.2 V at code 0, while their diode reference sits near 0.6 V. In weak inversion with 4 um length the sinks carried 3 to 5% less than the ratio intended, so too little current was subtracted at low codes.

## Fix

The sinks are 8 um long and the reference diode has 38 units instead of the 39 that the ratio asks for, which makes up the remaining 3%. The results are in the table (benches/bias.sp, schematic).

| Corner | Code 0 (V) | Code 31 (V) | LSB (mV) | Error at code 16 (mV) | DNL 15 to 16 (LSB) |
|---|---|---|---|---|---|
| tt | 0.210 | 0.975 | 24.7 | -11.4 | 0.02 |
| ss_hot | 0.218 | 0.980 | 24.6 | -15.6 | 0.03 |
| ff_cold | 0.206 | 0.972 | 24.7 | -10.1 | 0.01 |

Note that the sinks still lose current as vfine falls, which leaves a bow of about half an LSB at mid code. The transfer is monotonic and the steps are even, which is what the trim search needs.
