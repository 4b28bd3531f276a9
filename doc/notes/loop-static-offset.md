# Whole-loop lock error at the typical corner

## Failure

The whole transistor loop at tt (loop bench, schematic) starts from the calibrated codes (band 6, trim 69, icp 0),
vctrl preset to 0.497 V and the reference 200 ps late on a 500 MHz grid anchored to the feedback edges of a short
run. Its phase error falls from -284 ps at the first edge to -43 ps at 120 ns and then settles near -27 ps, where it
stays from 165 ns to the end of the 0.25 us run. The largest error over the last 50 reference cycles is 30.8 ps
against the limit of 25 ps, so lock_tt is not met. This is the first recorded attempt.

## Cause

Two effects were seen, and neither is confirmed by a run of its own yet.

- The loop settles to a static phase offset of about -27 ps (feedback early), where the model settles to zero. A pump
  that delivers net up charge at zero phase error would need about 3.8 fC a cycle at 140 uA to hold it there, while
  the chargepump bench gives +0.45 fC at code 0 and tt with an ideal 20 uA bias and the output near 0.575 V. The loop
  holds vctrl near 0.49 V and takes its bias from the bias block. A difference in the edges that reach the PFD (the
  reference through 50 ohm with 60 ps edges, the feedback from cml2cmos) would also show as a fixed offset.
- The error decays with a time constant near 80 ns, slower than the model, because the divider chain's coupling
  capacitors settle from the operating point over the first 40 to 60 ns and move the feedback edges about 20 ps later
  each reference cycle at first.

## Next steps

Measure the PFD and pump offset on their own at vctrl = 0.49 V with the bias block, and with the feedback edge from
cml2cmos. Start the loop run after the divider chain has settled. The row stays in signoff/pending with its figure.
