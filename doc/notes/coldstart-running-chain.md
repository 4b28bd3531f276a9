# Cold start with the ring and dividers running

## Failure

In the CI run of d3ab6ea the coldstart bench gave no value at any corner. With vdd first at tt and ff_cold the dividers left their balanced state about 10 us into the run, the time step fell from 10 ns to some 20 ps, and the run did not finish in the bench's 8 minutes. At ss_hot the bench printed 1.204 V but did not finish in time beside the other runs.

The same bench on this branch before the change (tt, schematic) shows the sequence. At 10.35 us into the vdd-first run the pump's matching loop starts to oscillate (doc/notes/cpump-matching-loop-oscillation.md), and the step falls to about 2 ns. The imbalance of the dividers' latches then grows from about 1 nV to 0.6 V by 13.5 us, and the ring, with vdd18 at 1.73 V, starts with them. From 13.3 us the run follows the ring at about 2.4 GHz and the dividers behind it, in steps of about 25 ps. After 8 minutes it had reached 13.98 us. The figure of that part, 1.36 V on the PFD's fb driver, comes from fb edges taken in steps of about 100 ps while the chain started, so it is not a measurement.

## Cause

Nothing biases the dividers before vin, apart from the charge of vdd's own ramp. As vdd rises in 1 us, each preamplifier's load side pulls its 295 fF clock couplers up, and they charge the divider's bias node through the 20 kOhm resistors until its diode conducts. In the vdd-first run at tt, ib_div1 stands at 0.37 V at the end of the ramp and at 0.30 V at 1.4 us, and the three dividers draw 81 uA at 1.0 us and 11 uA at 1.4 us, against 2.6 mA in operation. None of them leaves its balanced state then. The clamps on ib_cp and on the trim DAC's reference (doc/notes/bias-start-paths.md) reach no divider node, as blocks/bias.sp shows.

The bandgap biases the dividers once vin is up (ib_div1 at 0.65 V at 2.0 us and 0.70 V from 7 us). Until vdd18 rises, the ILFD's output rests at vdd - 0.25 V on both sides, so the first divider's clock is balanced. The balanced state of every latch pair is unstable, and so is the ring's once vdd18 is up. With 10 ns steps the imbalance stayed near 1 nV from 2 to 10 us. With the 2 ns steps of the pump's oscillation it grew by a factor of e in about 0.2 us.

In silicon, noise and mismatch move the dividers off that state once they are biased, and the ring runs as soon as vdd18 and its bias allow. They then draw their running current, and their supplies stand at or below their final values, so the start is harmless and the circuit is not changed. The bench has to judge the stress of the running chain as well as that of the start at rest.

## Fix

A run that follows the running chain through a whole start needs steps of about 25 ps for over 15 us, which is about 600,000 time points. The bench therefore holds the chain at rest for the start and lets it run at the end.

| Part | What the bench does |
|---|---|
| start at rest | a conductance of 1 S across each of the twelve differential pairs (the three ring stages, and each divider's preamplifier, master latch and output), which carries current only if its pair is unbalanced. The holds engage in 100 ns from a microsecond after the late input's ramp and are released in the nanosecond before the window |
| window | the last 16 ns of each run. A 200 uA pulse of 100 ps starts the ring, and the dividers, converter and PFD follow it within 4 to 7 ns |
| checks | each held pair under 50 mV peak-to-peak until the window, each hold under 1 uA on average in every bin of about a microsecond, every held pair at least 0.2 V peak-to-peak and at least four crossings of vdd/2 by fb in the window, the tank under 50 mV from a microsecond before the window |

lv_stress_v is the largest stress of both parts. The window judges the running chain with every supply and bias at its final value. The running chain while vdd18 or vdd is still rising is not judged.

The mean over a microsecond lets through the short pulses that a step of the VCO varactor model's gate noise branch sends through the tank into the ring's load gates. In the attempt with holds from the start at tt, var_p jumped from 1.04 to 1.18 V at 18.377 us, the tank rang down from 66 mV peak-to-peak, and the ring's holds peaked at 39 uA, while their largest mean in a microsecond was 26 nA.

| Corner | vin first, at rest and in the window (V) | vdd first, at rest and in the window (V) | lv_stress_v (V) | Largest |
|---|---|---|---|---|
| tt | 1.200 and 1.286 | 1.204 and 1.287 | 1.2869 | xpfd.xffb.xarm.xnb, drain to gate, in the vdd-first window |
| ss_hot | 1.204 and 1.224 | 1.202 and 1.209 | 1.2236 | xpfd.xffb.xset.xpa, drain to source, in the vin-first window |
| ff_cold | 1.276 and 1.389 | 1.512 and 1.376 | 1.5118 (not met) | xcp.xmatch.xp3, drain to bulk, at 1.701 us in the vdd-first run, at rest |

These figures come from the coldstart bench on the schematic (this branch), run as `python3 benches/coldstart.py` with the header and netlists that signoff sim writes for the corner, one corner at a time. signoff sim on this branch gave the same figures at tt (1.2869 V, 353 s of CPU, 5.9 minutes), ss_hot (1.2236 V, 211 s, 3.5 minutes) and ff_cold (1.5118 V, 423 s, 7.1 minutes) while the machine was lightly loaded, but at CI's load the bench does not finish in its 8 minutes (see Cost). At rest the largest stress is that of a device between vdd and ground, or of the pump's amplifier as vin rises. In the window it is on the flip-flop that fb clocks in the PFD.

## Stress at ff_cold

At ff_cold the figure is not met, and the holds play no part in it, because they engage at 2.6 us. As vin rises with vdd present, the pump's matching loop starts with rep swinging between 0.14 and 1.07 V while vmid and vcp climb through 0.05 to 0.33 V. For about 2 ns the drain of the amplifier's PMOS input device (xcp.xmatch.dp1, a diode-loaded node) is pulled to -0.25 V, 1.512 V below its n-well at vdd. The run took steps of 250 to 350 ps there, so the peak is resolved by about eight points only. It is probably the same loop that oscillates later in the run (doc/notes/cpump-matching-loop-oscillation.md), but that is not shown. No fix is made here, since the pump is not part of this change.

## With the bandgap's new start-up

On the merged blocks (the bandgap's preset start-up and the two-stage dump amplifier), the bench at ff_cold gives
1.3753 V (signoff sim, schematic): 1.275 V at rest and 1.371 V in the window with vin first, 1.307 V at rest and
1.375 V in the window with vdd first. The matching amplifier's input drain (xcp.xmatch.xp3, drain to bulk) now peaks
at 1.307 V as vin rises, against 1.512 V before, and the largest stress is on the PFD's fb flip-flop in the window.
That run took 540.8 s of simulator CPU beside seven other runs. In the CI run of fecdb91 on the same blocks, ff_cold gave the same 1.3753 V, but the vdd-first runs at tt and ss_hot stopped with "Timestep too small", at 1.83 us on the VCO varactor's coupling node (xtop.xvco.xcvp) at tt and at 10.37 us on xtop.xvco.var_p at ss_hot, the varactor model's gate-noise branch again. Their vin-first runs gave 1.303 and 1.217 V. The vdd-first run now integrates with a damped trapezoidal rule and completes at every corner, as the note "Cold start past the VCO varactors' step" describes with its figures.

## Attempts

| Setting | Result |
|---|---|
| ideal switches of 10 Ohm across the pairs, opened in 10 ps, 10 ns step, tt | vin-first run stopped with "timestep too small" at vtune at 19.985 us, as the switches opened |
| conductance of 0.1 S from the start, released in 1 ns, 12 ns window, tt | vin first 1.309 V in the window and 1.200 V at rest. vdd first 1.312 V in the window and 1.228 V at rest, but the tank check over the whole run failed on the varactor step described above, so the tank is now judged from a microsecond before the window |
| as above with a 20 ns step, ff_cold | vin-first run stopped with "timestep too small" at vtune at 19.9969 us, 8.9 ns into the window |
| 0.1 S from the start, 10 ns step, 12 ns window, ff_cold | vin first complete, 1.389 V in the window. vdd-first run stopped with "timestep too small" in the ILFD's stage 3 NPN at 1.697 us as vin rose. Short runs of the same deck to 3 us completed with 0.01 S, with 1 S and with the holds engaged at 2.5 us |
| 0.1 S engaged a microsecond after the late ramp, ff_cold | vin first complete (1.389 V in the window, 1.276 V at rest, xdiv3 master 8.3 mV peak-to-peak before the holds engaged). vdd-first run stopped with "timestep too small" at vtune at 15.20 us, after vtune fell from 0.574 to 0.47 V and the varactor gates rose to 1.28 V within a few picoseconds |
| 1 S engaged a microsecond after the late ramp, ff_cold, vdd first alone | complete, 6110 time points in 276 s of CPU |
| as above, whole bench at tt | vin first 1.200 V at rest and 1.288 V in the window. The vdd-first run had reached 19.599 us of its 19.6 us when signoff stopped the bench at its 8 minutes |
| as above, whole bench at ss_hot | vin first complete, but fb crossed vdd/2 only three times in the 12 ns window, the first 7.1 ns after the kick, with the ring at 2.24 GHz, so the bench failed |
| as above with a 16 ns window | kept |

## Cost

| Corner | Time points, vin first and vdd first | CPU of the two ngspice runs (s) | CPU of the bench (s) |
|---|---|---|---|
| tt | 3353 and 5379 | 111.4 and 250.8 | 363 |
| ss_hot | 2911 and 3653 | 128.7 and 154.4 | 284 |
| ff_cold | 3675 and 6213 | 140.7 and 272.6 | 414 |

CPU is that of the bench run directly on this branch (/usr/bin/time), on a machine shared with other runs, at 33 to 47 ms a time point. Most of the time points come from the pump's oscillation, which holds the step near 2 ns from about 18 us in the vin-first run and from 8 us (ff_cold), 9.6 us (tt) and 11.6 us (ss_hot) in the vdd-first run. The window takes 440 to 670 of them. The runs took 6.1, 4.7 and 6.9 minutes of wall time at tt, ss_hot and ff_cold. At CI's load, about 1.8 times slower than alone, the bench needs about 11 minutes at tt and 12.5 minutes at ff_cold, so its 8 minutes are too short. Through signoff sim at tt, with the 12 ns window, the bench was stopped at 8 minutes with its vdd-first run at 19.599 us of its 19.6 us.
