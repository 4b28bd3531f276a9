# Pump current range

## Failure

The pump ran from 140 uA (code 0) to 280 uA (code 7) at tt. The benches picked code 0 at every lock point, while the
logic's table gave code 1 in band 6 at tt and code 3 in band 13 at ff_cold. At code 0 the model bench gave 4.86 to
5.20 MHz at ss_hot against the 5.2 MHz limit of the bandwidth row, and with the logic's code 3 at ff_cold the model
gave about 5.4 to 6.6 MHz (CI run of f76f142 and the design review's reading of it, schematic). The gain in the
oscillators' running state is about 4% above the gain that those runs used (doc/notes/kvco-running-state.md), so
code 0 alone would have taken ss_hot past the limit.

## Cause

Icp x Kvco at the lock points is about the same at every corner, because the corners that lower the pump current
(ss_hot, 89% of tt) raise the varactor's gain, and the reverse at ff_cold (116% of tt). The lowest code already put
ss_hot at the limit, so no code was left below it, and a table graded by band added current at ff_cold.

## Fix

The pump's fixed bank is 8 fingers of 10 uA instead of 14 (replica 4 instead of 7), so the codes run from 80 to
220 uA at tt, and the table holds code 2 (120 uA) in every band.

## Attempts

| Table code | Icp at tt | Run | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| 0 (140 uA range) | 140 uA | model bench, CI run of f76f142, gain from runs started at the operating point | tt 4.35 to 4.72, ss_hot 4.86 to 5.20, ff_cold 4.35 to 4.71 | 61.7 to 70.2 |
| 1 (80 uA range) | 101 uA | model bench at tt, this branch, settled gain by a central difference about each lock vctrl | tt 3.017 to 3.246 | 70.97 to 71.63 |

| 2 (80 uA range) | 120 uA | model bench at every corner, this branch, settled gain from the lock search's last two probes | tt 3.179 to 3.754, ss_hot 4.033 to 4.451, ff_cold 3.579 to 3.860 | 64.45 to 72.01 |

Code 1 left tt 8% above the lower limit, and the model's step response over the loop bench's 112 reference cycles
ended with 16 ps of error in the last 50 cycles at 101 uA and 586 MHz/V, against 10 ps at 121 uA. Code 2 keeps 13%
to either limit.

The pump bench at tt with the new range (this branch, schematic, run outside signoff from its own header and
netlist) gives 82.4, 142.6 and 221.3 uA up at codes 0, 3 and 7 with the output at 0.575 V, a worst up and down match
of 0.77% (code 0 at 0.30 V), a net charge of 1.68, 0.97, 0.62 and -0.47 fC a cycle at codes 0, 2, 3 and 7 with the
edges in phase, and a reference spur of -83.68 dBc at code 2 with a running-state Kvco of 546 MHz/V. The
make-before-break trim of the down switches still dates from the 200 uA code, which is now code 6.
