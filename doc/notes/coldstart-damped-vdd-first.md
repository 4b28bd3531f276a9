# Cold start past the VCO varactors' step

## Failure

In the CI run of fecdb91 the coldstart bench gave no value at tt and ss_hot, because its vdd-first run stopped with "Timestep too small". At tt it stopped at 1.83 us on xtop.xvco.xcvp.1, the inner node of the capacitor that couples the VCO's varactor to the tank, and at ss_hot at 10.37 us on xtop.xvco.var_p. The vin-first runs and both runs at ff_cold completed. signoff sim of the bench at tt on 73b9ffc stopped at the same point (1.83255 us), and so did a hand-run of the same vdd-first deck at ss_hot (10.3692 us, after 39 s of CPU).

## Cause

Both stops are at the VCO's varactors (sg13_lv_nmos with rfmode=1), which the kit models with its non-quasi-static PSP 103 with induced gate noise on. The earlier notes "ILFD bench start under mismatch" and "Cold start with the ring and dividers running" describe steps of the same model.

At tt, vin has just risen and the regulator has not started, so vdd18, the idle tank and the varactor gates rest near 8 to 14 mV. Between 1.74 and 1.85 us the logic's preset lifts vtune, the varactors' channel, from 0 to 0.55 V. At the 10 ns step the trapezoidal rule does not damp the tank, whose own period is 83 ps, and tank_p flips between 7.5 and 8.1 mV and var_p between 13.9 and 14.3 mV from one step to the next. As vtune passes 0.48 V the step falls from 3 ns to 30 ps and then to 1e-20 s.

At ss_hot, vdd18 stands at 1.56 V and still rises, and the pump's matching loop oscillates (note "Pump matching loop oscillation"), which moves vtune by about 0.5 mV. At 10.304 us var_p jumps by 6.6 mV within one 3 ns step while var_n stays. At 10.369 us the two sides part by 0.15 V, the tank rings in steps of 10 ps and the run stops.

Which internal state of the model jumps has not been isolated. A single varactor with its gate held at 14 mV through 1 kOhm and its channel ramped from 0 to 0.6 V in 100 ns ran smoothly (tt, trapezoidal, 1 ns largest step), so the stop depends on the state of the whole deck. The block is not changed.

## Fix

The vdd-first run integrates with a damped trapezoidal rule, `.option xmu=0.45` in its deck. ngspice takes 0.5 as the plain trapezoidal rule and blends in backward Euler below it. Gear integration can't be chosen by the bench, because the benches' run helper writes method=trap after the bench's own lines and the last one counts. With the damping, tank_p stays within 0.9 mV of vdd18 without the flips, and the run at tt passes vtune's rise in steps of no less than 14 ps.

The vin-first run stays undamped. Damped, it crawled at ff_cold from 1.228 us in steps of about 50 fs, although no saved node moved faster than a smooth ramp there.

| Setting | Result |
|---|---|
| undamped, tt | vin first complete (1.303 V), vdd first stopped at 1.83255 us on xtop.xvco.xcvp.1 |
| undamped, ss_hot, vdd first alone | stopped at 10.3692 us on xtop.xvco.var_p |
| xmu 0.49, tt, vdd first alone | passed 1.83 us, then stopped on vtune at 19.58416 us, 0.14 ns after the ring's kick |
| xmu 0.45, tt, vdd first alone | complete, 2464 time points in 28.7 s of CPU |
| xmu 0.45 for both runs, tt | complete, 1.2905 V |
| xmu 0.45 for both runs, ss_hot | complete, 1.2181 V |
| xmu 0.45 for both runs, ff_cold | the vin-first run had reached 1.615 us in 61,000 time points after 10 minutes and was stopped |
| xmu 0.49, ff_cold, vin first alone | had not reached 3 us after 150 s, against 8 s undamped |
| xmu 0.45, ff_cold, vdd first alone | complete, 2506 time points in 35.5 s of CPU |
| xmu 0.45 for the vdd-first run only | complete at every corner (kept) |

## What the damping changes

The damped runs read the peaks in the window lower, and at rest the damped vdd-first run at ff_cold reads higher:

| Run | Undamped (V) | Damped (V) |
|---|---|---|
| tt, vin first, in the window | 1.303 | 1.290 |
| ss_hot, vin first, in the window | 1.217 | 1.204 |
| ff_cold, vdd first, in the window | 1.375 | 1.350 |
| ff_cold, vdd first, at rest | 1.307 | 1.327 |

The undamped figures at ff_cold come from the CI run of fecdb91, whose blocks and bench are those of this change apart from the damping. The window judges the settled chain with every supply and bias at its final value, which is the same state in both runs, so the figure for the window rests on the undamped vin-first run. Note that the damped vdd-first run also keeps the pump's matching loop at rest until the window (rep stays at 0.584 V from 10 us at tt), while the undamped vdd-first run at ss_hot oscillated from about 5.5 us. The pump's oscillation at rest is therefore judged in the vin-first runs only, once vdd has come (at tt rep swings from 0.42 to 0.74 V from 18 us until the window, and the largest stress at rest is 1.201 V).

## Results

| Corner | vin first, at rest and in the window (V) | vdd first, at rest and in the window (V) | lv_stress_v (V) | Largest |
|---|---|---|---|---|
| tt | 1.201 and 1.303 | 1.286 and 1.284 | 1.3028 | xpfd.xdnlead.xq.xnb, drain to gate, in the vin-first window |
| ss_hot | 1.204 and 1.217 | 1.202 and 1.218 | 1.2181 | xpfd.xffb.xset.xpa, drain to source, in the vdd-first window |
| ff_cold | 1.275 and 1.371 | 1.327 and 1.350 | 1.3713 | xpfd.xffb.xarm.xna, gate to source, in the vin-first window |

These come from signoff sim of the coldstart bench on the schematic, commit dc614bb, one corner at a time on a machine shared with other runs. At tt both runs and at ss_hot the vdd-first run were taken from the run store, made by earlier signoff sim runs of identical decks. In the window fb crossed vdd/2 ten times at tt, five times at ss_hot and twelve times at ff_cold (at least four are needed).

| Corner | Time points, vin first and vdd first | CPU of the two ngspice runs (s) |
|---|---|---|
| tt | 3515 and 2464 | 69.3 and 30.6 |
| ss_hot | 2918 and 2465 | 46.0 and 41.9 |
| ff_cold | 3278 and 2506 | 56.5 and 30.0 |

The damped vdd-first runs take 30 to 42 s, because the pump's oscillation no longer holds their step near 2 ns.
