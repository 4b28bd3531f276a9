# div2: race at a slow sine input

## Failure

With equal track and hold devices and no preamp, the first stage toggled three or four times per input cycle at 0.6 GHz and below. This was seen in a two-stage test deck at tt (schematic), driven by a sine of 300 mV peak-to-peak differential through the ILFD stand-in.

## Cause

A slow sine crosses zero slowly. While the clock is near its crossing, both latches are partly transparent, and a state has time to run around the master-slave loop.

## Fix

Two changes work together:

- The hold device is wider than the track device (7 um against 5 um, 160 uA against 88 uA at rest), so at the crossing both latches hold.
- A preamp with gain near 2 and a small cross-coupled pair (gm R near 0.8) steepens the clock edges before the coupling capacitors.

benches/div2.sp now divides by 8 at 0.3 GHz at tt, ss_hot and ff_cold (schematic, 350 mV peak-to-peak at the pins) and fails at 0.2 GHz. The margin is thin: with the source lowered to give 300 mV at the pins (vsrc = 0.18), the 0.3 GHz point fails at ss_hot while 4.3 GHz still divides. A hold device twice the track width without the preamp also reached 0.3 GHz at tt, but cost the high end (next note).
