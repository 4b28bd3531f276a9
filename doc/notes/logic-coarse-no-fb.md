# Missing fb read on slow coarse codes

## Failure

A bench case at ss_hot with the ring 11% slow stopped with the no_fb flag on the first coarse window, with fb running.

## Cause

The coarse search starts from the slow end, and at ss_hot code 32 runs the ring at 2.2 GHz, which counts 27 against a
target of 50. A ring a little slower falls under half the target, which the logic reads as no fb.

## Fix

A coarse window is judged for fb only at the fastest coarse code (96), which the search reaches whenever the slower
codes count low. A missing fb still stops the sequence within four coarse windows (case fb_absent).
