# Regulator

The regulator (blocks/ldo.sp) makes the 1.8 V rail vdd18 for the VCO, the ILFD and the output buffer from the 2.5 V
input vin. Its pass device is a 10 mm by 0.8 um sg13_hv_pmos whose gate hangs on a diode-connected PMOS of 1/8 its
width from vin, so the gate follows ripple on vin without help from the loop. A cascoded, degenerated NMOS driver
sets the diode's current from the error amplifier's output. The amplifier is an hv PMOS pair with split 40 uA tails
and a Gm of 20 uS. A series 6.2 kOhm and 106 pF at its output place a zero at 240 kHz and hold the gain above it to
0.12 V/V, which keeps the loop's crossover below 1 MHz for the sake of the rejection at 10 MHz. The rail carries
800 pF of cap_cmim, a 100 uA divider that feeds half the rail back, and a 400 uA bleed. The amplifier takes vref from
the bias block through a 0.5 us filter, which is the soft start. pgood is asserted once the rail lies within 2.5% of
its target on both sides and vref has settled.

| Port | Direction | Description |
|---|---|---|
| vin | supply | 2.5 V input |
| vdd | supply | 1.2 V core supply, for the pgood inverter only |
| vss | ground | |
| ib | input | 20 uA reference current from the bias block |
| vref | input | reference voltage from the bias block |
| vout | output | vdd18 |
| pgood | output | CMOS on vdd, high while the rail is in range and vref has settled |

## Characterisation bench

`make regulator` runs `benches/regulator.py` through `signoff sim` at tt, ss_hot and ff_cold, one corner after the
other, into build/regulator/CORNER, and then draws `doc/regulator_rejection.png` from those runs. `make bench
BENCH=regulator CORNER=ss_hot` runs one corner. No row of the specification uses the bench, so `signoff run` leaves
it out and CI does not run it.

The bench first measures the load. It runs the VCO with its coil, the buffer, the ILFD and its first divider on the
corner's bias block, with vdd18 held at the regulator's own output for 13.6 mA, at band 8 and trim 64. In an 8 ns run
the ring runs alone until vco_en rises from a kit inverter at 4 ns, which gives the current with the VCO tail off
and the time that the tail's first rise takes. A 12 ns run with vco_en high from the start gives the running
current, averaged over whole VCO cycles in three windows and carried to its end value.

Every other run holds the bias block and the regulator alone, with a 100:1 hv NMOS mirror on vdd18 in place of the
oscillators. Its input is set from a load sweep so that it draws the currents measured above. The mirror is a
current sink, while the oscillators draw less as the rail falls (at rest at tt, 13.09 mA at 1.798 V and 9.98 mA
at 1.5 V with vco_en high, from the bench's own sweep), so the mirror's step and start-up figures are for a load
that is harsher than the real one. The bench therefore runs the tail step a second time into a load that follows the
rail (the rail-set load of the table), a behavioural current on vdd18 taken from the oscillators' operating-point current against a held vdd18 from
1.0 to 2.5 V, with vco_en low and high, and scaled at the rail to the running currents. Below 1.0 V it falls linearly
to zero, and above 2.5 V it holds. Both loads step in the time of the tail's first rise, while the real tail brings
about half its current within a nanosecond and the rest over some 100 ns (doc/notes/ldo-tail-step.md).

| Figure | How it is taken |
|---|---|
| Line regulation | rail change over the specification's input range, 2.375 to 2.625 V, from a sweep of vin from 2.75 V down to 1.6 V |
| Dropout | vin less the rail where the rail, coming down in that sweep, has fallen 1% below its value at the corner's vin |
| Load regulation | rail at 20 mA less the rail at no load, at the corner's vin |
| Rejection | rail over vin, AC from 10 kHz to 1 GHz at 20 points a decade, at the corner's vin and at its trough 50 mV lower |
| Noise | .noise of the rail at the running load, integrated from 10 kHz to 100 MHz, with vin noiseless |
| Start-up | vin from 1 mV to its corner value in 100 ns with vdd present and the running load on the rail from the start |
| Tail step | the load steps from the ring-alone current to the running current at 2 us in the tail's first-rise time, and back at 17 us, each edge judged for 15 us, with a 2 mV band for settling |

## Results

Every figure comes from the regulator bench on the schematic (hand-written netlists with estimated wire loads), at
the corner of its column, on this branch at commit 66c6419. The load figures come from the oscillators' own runs, the
others from the regulator and bias block with the mirror load or, where the row says so, the rail-set load.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Load, ring and buffer with the VCO tail off (mA) | 9.23 | 8.60 | 9.97 |
| Load, oscillators running (mA) | 13.76 | 12.10 | 15.52 |
| VCO tail step (mA) | 4.54 | 3.50 | 5.56 |
| Time to 90% of the tail's first rise (ns) | 0.67 | 0.57 | 0.76 |
| vin current at no load, regulator and bias block (mA) | 1.08 | 0.98 | 1.21 |
| Rail at no load (V) | 1.804 | 1.816 | 1.797 |
| Rail at the running load (V) | 1.798 | 1.806 | 1.793 |
| Rail at 20 mA (V) | 1.797 | 1.797 | 1.792 |
| Load regulation, 0 to 20 mA (mV) | -7.0 | -19.3 | -5.4 |
| Line regulation at the running load (mV/V) | 1.67 | 2.07 | 1.48 |
| Line regulation at 20 mA (mV/V) | 1.76 | 5.24 | 1.49 |
| Dropout at the running load (V) | 0.087 | 0.106 | 0.078 |
| Dropout at 20 mA (V) | 0.146 | 0.270 | 0.108 |
| vin at the ripple trough above the 1% point, 20 mA (V) | 0.526 | 0.276 | 0.693 |
| Rejection at 10 kHz, running load (dB) | 46.6 | 41.5 | 49.6 |
| Rejection at 100 kHz, running load (dB) | 28.3 | 23.4 | 31.2 |
| Rejection at 1 MHz, running load (dB) | 22.1 | 22.1 | 22.1 |
| Rejection at 10 MHz, running load (dB) | 29.3 | 30.1 | 28.1 |
| Rejection at 100 MHz, running load (dB) | 34.8 | 36.6 | 33.0 |
| Rejection at 1 GHz, running load (dB) | 49.0 | 50.0 | 47.7 |
| Least rejection, 10 kHz to 1 GHz, running load (dB, at MHz) | 21.5 at 0.79 | 18.8 at 0.50 | 22.0 at 1.12 |
| Rejection at 10 MHz at the trough, running load (dB) | 29.2 | 29.8 | 28.0 |
| Least rejection at the trough, running load (dB, at MHz) | 21.0 at 0.79 | 17.6 at 0.45 | 21.8 at 1.12 |
| Rejection at 10 MHz at the trough, 20 mA (dB) | 28.2 | 27.2 | 27.5 |
| Least rejection at the trough, 20 mA (dB, at MHz) | 19.1 at 0.79 | 12.8 at 0.45 | 21.0 at 1.12 |
| Output noise, 10 kHz to 100 MHz (uV rms) | 916 | 1064 | 803 |
| Output noise density at 100 kHz, 1 MHz, 10 MHz (nV/rtHz) | 1527, 218, 16.9 | 1807, 171, 15.0 | 1305, 238, 18.6 |
| Start-up, pgood after vin starts to rise (us) | 9.10 | 11.53 | 7.64 |
| Start-up, rail peak (V) | 1.798 | 1.806 | 1.793 |
| Start-up, rail within 1% of its end value after (us) | 9.24 | 11.64 | 7.84 |
| Tail on, mirror load, rail departure (mV) | -594 | -550 | -627 |
| Tail on, mirror load, settled within 2 mV after (us) | 5.18 | 6.27 | 4.27 |
| Tail off, mirror load, rail departure (mV) | +529 | +402 | +617 |
| Tail off, mirror load, settled within 2 mV after (us) | 4.96 | 6.34 | 3.99 |
| Tail on, rail-set load, rail departure (mV) | -281 | -236 | -308 |
| Tail on, rail-set load, settled within 2 mV after (us) | 9.80 | 12.52 | 7.81 |
| Tail off, rail-set load, rail departure (mV) | +410 | +314 | +473 |
| Tail off, rail-set load, settled within 2 mV after (us) | 8.25 | 11.40 | 6.38 |
| pgood during the tail step, either load | falls | falls | falls |

The rejection at the running load is plotted in `doc/regulator_rejection.png` (tt, ss_hot and ff_cold at their
own vin, and at ss_hot also at the trough and at 20 mA at the trough), from the runs of the table.

![Supply rejection](regulator_rejection.png)

In a hand-run of the bench's AC deck at tt with ngspice's per-device noise summary, the bandgap core's amplifier in
the bias block (its 2 by 2 um PMOS pair and 4 by 2 um NMOS loads) gives the largest contributions to the rail's
noise, ahead of the regulator's own amplifier. The load mirror's input diode, which the oscillators do not have,
contributes little.

## Against the plan

The rail stays within 1.71 to 1.89 V from no load to 20 mA at every corner, and the rejection at 10 MHz at the
ss_hot trough is 29.8 dB at the running load and 27.2 dB at 20 mA, above the plan's 26 dB. At that trough the input
still lies 0.276 V above the point where the rail has fallen by 1% at 20 mA. The plan asks for the pass device to be
saturated there with 0.1 V to spare, which the ldo bench measures and this bench does not. The regulator's phase
margin is also judged by the ldo bench, at 0 and 20 mA, and was not run here.

These figures miss the plan's budgets or need your attention:

- The figures of this bench come from the regulator as it stood before the VCO's tail was steered and before the
  start-up boost, and `make regulator` has not been run since. With the VCO's tail steered into a dump path while
  vco_en is low, the rail's load moves by +0.072, -0.115 and +0.220 mA at vco_en at tt, ss_hot and ff_cold instead of
  3.8 to 5.6 mA (hand-runs, doc/notes/vco-tail-steering.md), and the locktime bench's transistor run of both vco_en
  edges keeps pgood high at every corner. Before the steering, the turn-on step pulled the rail down by 236 to 308 mV
  with the rail-set load and by 550 to 627 mV with the mirror, and pgood fell at every corner (doc/notes/ldo-tail-step.md).
- pgood came 9.1 us (tt) to 11.5 us (ss_hot) after vin starts to rise in this bench, against the plan's 2.0 us. With the start-up boost the locktime bench's cold start into the running load reaches pgood after 6.45, 8.95 and 4.82 us at tt, ss_hot and ff_cold (hand-runs of the locktime bench, doc/notes/ldo-fast-start.md).
- The dropout at 20 mA is 0.270 V at ss_hot, against the plan's figure of about 0.2 V.
- The regulator and bias block draw 1.08 mA from vin at no load at tt, against the plan's 0.4 mA for each (0.8 mA together). The divider and bleed alone take 0.5 mA, and the bias block's outputs are sunk in diodes here.
- The rejection falls to its least between 0.45 and 1.12 MHz, near the loop's crossover. It is 12.8 dB at the ss_hot trough at 20 mA. The plan budgets the rejection at 10 MHz only, and the supply-jitter row is stated at 10 MHz.
- The rail carries 0.80 to 1.06 mV rms of noise from 10 kHz to 100 MHz, mostly from the bias block. The plan gives no budget for it in volts. The jitter bench carries it into the random jitter through the VCO's pushing.

## Bench cost

| Corner | CPU of the whole bench (s) | of which the oscillators' load runs (s) |
|---|---|---|
| tt | 147 | 87 |
| ss_hot | 119 | 57 |
| ff_cold | 190 | 101 |

CPU is that of `signoff sim` for the bench (/usr/bin/time, user and system) on a machine shared with other runs, so it
varies from run to run. The step runs take a 5 ns ceiling on
their time step, which gave the figures of a 2 ns ceiling within 0.1% at tt with 6445 time points instead of 16039.
