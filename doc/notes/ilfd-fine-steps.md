# ILFD fine trim steps

## Failure

With one MOS varactor on each ring node, the fine trim moved the ring by up to 2.3% a code. In the tt run of benches/ilfd.sp (schematic), codes 50, 51 and 52 ran at 3.932, 4.024 and 4.117 GHz, while codes 56 to 63 moved by about 0.1% each.

## Cause

An inversion-mode varactor goes from depletion to inversion over about 0.2 V of gate-to-body voltage. The fine DAC steps by 25 mV, so most of the capacitance change fell into six to eight codes.

## Fix

The varactor on each node is split into four segments. Each segment is AC-coupled to the ring node through cap_cmim and its gate is biased from its own tap of a ladder on vdd18 (0.33, 0.44, 0.55 and 0.66 of vdd18), while every body sits on vfine. Each segment then makes its transition over a different quarter of the vfine range. With three segments, a sweep of every code in band 1 at tt gave steps from 0.21% to 0.98%.

## Remaining miss

With four segments and the final coarse sizes, the step next to the calibrated code is 1.10% at tt (code 68), 1.08% at ss_hot (code 111) and 0.69% at ff_cold (code 9), from the corner runs of benches/ilfd.sp (schematic). The segment transitions are still narrower than their 0.19 V spacing, so the step size ripples by about 1.4 times along a band. The lock range (more than 10% each way at every corner) covers the extra 0.1% with wide margin.
