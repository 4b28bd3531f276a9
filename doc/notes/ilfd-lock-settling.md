# ILFD lock check after start of injection

## Failure

After the varactor was split into AC-coupled segments, the tt run of benches/ilfd.sp (schematic) reported no lock at three times the calibrated frequency, although the same block had locked over more than 9% each way before the change.

## Cause

The segment bias resistors were 21 kOhm against about 110 fF, and the ladder taps carried 0.34 pF of decoupling, which gave time constants of 2 to 5 ns. When injection starts, the ring common mode shifts, the AC-coupled varactor gates follow it and then relax back. The ring period was still 0.06% off at 9 ns, so the phase drifted through the measurement window.

## Fix

The bias resistors are 5.2 kOhm and the taps are not decoupled, because the tap ripple from the p and n sides cancels. The ring period is then within 0.04% of three injection periods by 5 ns, and the lock check passes. The bench measures over 16 ring cycles after 5 ns and needs both 8-cycle halves within 0.1%.
