# PFD and pump static offset

In lock the loop settles where the pump's net charge over a reference cycle is zero. The PFD and pump leave a net
charge even with the reference and feedback edges in phase, so the feedback edge settles a few picoseconds away from
the reference edge. This offset adds to the loop's static phase error (lock_tt and the lock rows at every corner).

## Measurement

The offset comes from the pump bench's own pump transient (benches/pump.py): the bias block, PFD, pump, loop filter
and window comparators, with the VCO's varactors on vctrl, the filter started at the corner's lock vctrl for
12.000 GHz, and reference and feedback from identical 500 MHz sources through 50 ohm with 60 ps edges. The feedback
edge is delayed by -10, 0 and +10 ps, and the net charge is taken over reference cycles 10 to 20 at the pump code that
calibration picks there. A straight line through the three points gives the delay of zero net charge. You can
repeat it with `make pump-offset CORNER=tt`, which runs the bench with PUMP_OFFSETS_PS="-10 10".

A positive delay means that the feedback edge lags the reference, which widens the up pulse.

## Results

Pump bench, schematic, code 0, 10 ps largest step, with the PFD of own flip-flops (doc/notes/pfd-own-flip-flops.md),
run on this branch with `make pump-offset CORNER=tt` (437 s of CPU).

| Corner | Lock vctrl | Net charge at -10, 0, +10 ps (fC) | Slope | Offset of zero net charge |
|---|---|---|---|---|
| tt | 0.5078 V | -0.851, +0.374, +1.607 | 122.9 uA | -3.07 ps |

The line passes within 0.003 fC of every point. In lock the feedback edge therefore leads the reference by 3.1 ps at
tt, from the PFD and pump alone. The sweep has not been rerun at ss_hot and ff_cold with this PFD.

The same sweep with the kit flip-flops that the PFD used before gave the following, with the same bench otherwise.

| Corner | Lock vctrl | Net charge at -10, 0, +10 ps (fC) | Slope | Offset of zero net charge |
|---|---|---|---|---|
| tt | 0.5082 V | -0.640, +0.607, +1.860 | 125.0 uA | -4.87 ps |
| ss_hot | 0.4913 V | -0.995, +0.068, +1.130 | 106.3 uA | -0.64 ps |
| ff_cold | 0.6236 V | -0.312, +1.156, +2.641 | 147.7 uA | -7.87 ps |

With the kit flip-flops the slope lay 9 to 15% below the pump's static up current at 0.575 V (142.6, 125.5 and
162.7 uA at tt, ss_hot and ff_cold, code 0), so the switching charge also changes with the delay. The ripple on
vctrl at the offset lay between its values at -10 and 0 ps (131.7 and 118.1 uV at tt, 173.6 and 159.7 uV at
ff_cold), up to about 7% above the in-phase figure that the pump bench judges, which raised the reference spur by up
to about 0.6 dB. With the own flip-flops at tt the ripple is 124.7 uV at -10 ps and 111.2 uV in phase.
