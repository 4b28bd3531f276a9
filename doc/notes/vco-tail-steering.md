# VCO tail steered across vco_en

## Design

The VCO's tail runs whatever vco_en does, and vco_en only decides where its current goes. The source switch (xmen)
takes its gate from vrep, the level that holds the reference diode's replica on, so the tail still matches the
reference and its gate and source never move. A third npn13G2 (xqd, the size of one pair device) shares the pair's
emitter node and has its collector on vdd18. While en is low, an hv PMOS connects its base to a tap at the top of
the base divider through 5.3 kOhm, so the dump device takes the whole tail current straight from vdd18 and the tank
stays quiet. While en is high, an hv NMOS holds that base at vss and the pair takes the current. No lv device was
added, and the ports of the subcircuit are unchanged.

The dump's base sits 0.17 V (ss_hot) to 0.31 V (ff_cold) above the pair's bases in the operating point with en low,
so the pair carries too little current to start the tank. The 5.3 kOhm drops the dump's base by about as much as the
running pair's base current drops the pair's bases, which is about 20 mV at ff_cold but 160 mV at ss_hot, where the
npn's current gain is lowest. This keeps the tail's drain 0.16 to 0.22 V higher with en low than its mean while the
tank swings, at every corner, and the tail's output conductance then draws a little more with en low. That extra
current partly stands in for what the buffer and the ILFD draw only while the tank swings.

| Node, operating point with en low, ideal 1.8 V rail | tt | ss_hot | ff_cold |
|---|---|---|---|
| dump_tap | 1.782 V | 1.779 V | 1.783 V |
| dump_base | 1.722 V | 1.618 V | 1.764 V |
| vbase | 1.454 V | 1.447 V | 1.454 V |
| emit | 0.794 V | 0.759 V | 0.806 V |

## Load on vdd18

Each figure below is a hand-run deck of the vco bench's circuit (VCO with its coil, the output buffer, the extracted
ILFD at coarse code 2 and fine code 16, the bias block) on an ideal 1.8 V rail at the regulator's level, with vtune at
0.575 V in the band nearest 12 GHz (6 at tt, 1 at ss_hot, 13 at ff_cold). vco_en rises at 5 ns and falls at 85 ns,
and the run ends at 160 ns (schematic VCO, buffer and bias, ILFD extracted). Currents are averaged over whole cycles
of the ILFD's output: 2 to 5 ns with en low, 65 to 85 ns running. An 80 fC kick at 1 ns tests that the tank stays
quiet with en low, and a second one at 5.1 ns starts it.

| Current from vdd18 (mA) | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCO and coil, en low, before | 0.108 | 0.096 | 0.121 |
| VCO and coil, running, before | 4.400 | 3.725 | 5.093 |
| VCO and coil, en low | 4.427 | 3.902 | 4.990 |
| VCO and coil, running | 4.222 | 3.661 | 4.789 |
| buffer, en low | 5.689 | 4.692 | 6.513 |
| buffer, running | 5.840 | 4.757 | 6.755 |
| ILFD, en low | 3.404 | 3.738 | 3.336 |
| ILFD, running | 3.529 | 3.798 | 3.516 |
| all three, step at the rising edge, before | +4.70 | +3.81 | +5.61 |
| all three, step at the rising edge | +0.072 | -0.115 | +0.220 |

The "before" rows are the block as it was (commit 7c74913), the running figure from a run that starts in the
operating point with en high (6 to 12 ns, as the vco bench runs), since after a rising edge its tail current
recovers with the gate filter's time constant and had not settled 30 ns after the edge. The VCO's own step is
-0.20 to -0.24 mA, and the buffer (+0.07 to 0.24 mA) and the ILFD (+0.06 to 0.18 mA) draw more while the tank
swings, most at ff_cold. The residual of -0.115 to +0.220 mA is what the regulator still sees, against 3.8 to 5.6 mA
before in these decks.

## Handover

The averages over one ILFD cycle of the three currents move at each edge by a peak of 0.57 to 0.88 mA for about a
nanosecond, while the tank starts or dies out, and then settle with the tail gate filter's time constant (20 ns),
because the tail's drain moves by about 0.2 V and couples into its gate. Charges are the integral of the total current
less its value at the end of each state.

| Handover, same runs | tt | ss_hot | ff_cold |
|---|---|---|---|
| rising edge, time to stay within 20 uA of the running value | 56 ns | more than 80 ns | 58 ns |
| rising edge, charge | -1.41 pC | 0.00 pC | -2.06 pC |
| falling edge, time to stay within 20 uA | 46 ns | 44 ns | 51 ns |
| falling edge, charge | -0.14 pC | -0.36 pC | -0.47 pC |

At ss_hot the running average still wanders by more than 20 uA from cycle to cycle, so the figure is the run's length.

## Stress and a quiet tank

The kick at 1 ns dies out with a time constant of about 0.18 ns at tt and ff_cold and 0.3 ns at ss_hot, so the tank
is quiet with en low (1.7, 8.3 and 1.1 mV peak to peak from 2 to 5 ns, and under 2 mV after vco_en falls).

The new devices are hv MOS and an npn13G2. The tail's drain peaks when en rises, because the edge couples through
the hv PMOS into the dump's base. emit stays above 0.9 V for 0.14 to 0.17 ns and peaks at 1.30 V at tt, 1.19 V at
ss_hot and 1.34 V at ff_cold, so the tail's drain-source peak is 1.26, 1.15 and 1.31 V (same runs). The other lv
devices of the VCO see no new levels, and the vco bench covers them while running.

## vco bench

The band runs start from a 2 fs step and the pushing run from a 1 fs step. A repeat of a run that stopped short, from
0.5 and then 2 fs, was tried in the bench first, but signoff voids a run whose log holds any ngspice error, so in the
CI run of 321a5ef band 1 at 0.30 V at ff_cold, which stopped at its 1 fs first step and completed on its repeat, still
cost the vco rows their ff_cold value. From 0.5 fs it stopped too, and from 2 fs every run completes at tt, ss_hot and
ff_cold (signoff sim of the vco bench at each corner). Its lv stress figure covers every sg13_lv device of the VCO
(each node on a vss bulk against vss, and every terminal pair of the varactors, the band switches, the tail, the source
switch, the reference, replica, clamp and ladder copy, and the filter bypass switches) and the buffer's tail.

| vco bench, schematic, ILFD extracted | tt before | tt | ss_hot last CI | ss_hot | ff_cold last CI | ff_cold |
|---|---|---|---|---|---|---|
| fmin_ghz | 10.925 | 10.926 | 10.28 | 10.280 | 11.66 | 11.663 |
| fmax_ghz | 13.082 | 13.084 | 12.36 | 12.364 | 13.81 | 13.814 |
| band_overlap_pct | 44.45 | 44.40 | 39.9 | 39.73 | 44.1 | 44.52 |
| pushing_mhz_per_v | -9.13 | -9.23 | -8 | -7.11 | -12 | -11.34 |
| lv_stress_v | 1.328 | 1.329 | | 1.276 | | 1.379 |
| time of one core | not logged | 7.5 min wall clock | | 8.5 min wall clock | | about 9.5 min CPU |

The "tt before" column is a vco bench run of commit 7c74913, and the tt column a run of this bench on the final
block. The ss_hot and ff_cold columns are runs of this bench on the block with its dump tap 43 mV lower (xrl1 3.2 um,
xrd 17.7 um), a difference that only the dump path sees, and it is off in every vco bench run, since en is high. On
that block tt gave the same range, 44.398% of overlap, -9.28 MHz/V and 1.329 V, in 7.4 min of CPU. The last CI
columns are the CI run of 186013e. No run stopped or was repeated. Pushing before at ss_hot and ff_cold comes
from hand-runs of the bench's two pushing runs on the former block (band 1 and 13, vtune 0.575 V, rail 1.71 and
1.89 V through 0.5 ohm, 50 mV higher for the second), whose frequencies are read to 0.1 MHz, so
those two figures are good to about 2 MHz/V. The range rows hold as before, with range_high at ss_hot
0.11 GHz above its limit.

## Start of the runs

Every transient starts in the operating point, where the varactors' (PSP 103, rfmode=1) induced-gate-noise flow
(flow(noii)) holds a value that the first time step does not keep. In a single varactor with its gate held at
1.04 V through 10 kOhm and vtune at 0.3 V (hand-run, tt), it is -8.08 in the operating point, +0.003 after the first
1 fs step, and back near -7.9 after 5 ps, and the gate moves by 6 mV meanwhile. In the VCO this jolt reaches the tank
through the 240 fF couplings, and a step size that does not converge on it stops the run. The earlier steering
circuit (doc/notes/ldo-tail-step.md) is not in the tree, so its operating point was not examined. With the dump
device on the pair's emitter node, every run of the vco bench completed at tt, ss_hot and ff_cold from the 1 fs
start, and the pushing run also completed from its former 14 fs start in a first run at tt, where the earlier
circuit had stopped at 14.5 fs.

## Attempts

| Attempt | Runs (hand-run load decks as above, 50 ns, en high from 5 to 35 ns) | Result |
|---|---|---|
| dump tap 0.16 V above vbase at 2.7 kOhm (xrl1 11.5 um), no series resistor | step +0.241, -0.030 and +0.443 mA at tt, ss_hot and ff_cold; at ss_hot the dump's 26 uA of base current left its base only 95 mV above the pair's, and the kick died out with a 2.2 ns time constant | the pair close to oscillating at ss_hot, the step at ff_cold too large |
| tap 0.29 V above vbase through 5.4 kOhm (xrl1 3.2 um, xrd 17.7 um) | step +0.050, -0.151 and +0.189 mA at 25 to 35 ns; +0.115 mA at tt once settled (160 ns run) | kept in shape, tap raised by 43 mV to centre the residual |
| tap 20 mV below the rail (final) | see the tables above | the tap's raise moved the VCO's current with en low by only +23 to +36 uA (operating point), so the residual can't be centred further this way |

The residual is set mostly by the buffer and the ILFD, whose extra draw while the tank swings falls from ff_cold to
ss_hot by more than the tail's output conductance does. Two ways to go further were not tried: a switched load that
draws a fixed current with en low (it can only centre the spread), and pulling the pair's bases down with en low so
that the dump's level can be set for the current alone, which needs en inverted at the rail's level.
