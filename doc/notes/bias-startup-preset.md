# Bandgap core slow to leave its kick

## Failure

After a cold start (vin stepped from 0 to its corner value in 100 ns, vdd present, the oscillators' 13.6 mA on the
rail) the bias block's ready flag settled high only 4.82, 5.39 and 4.61 us after the step at tt, ss_hot and ff_cold.
Before that it rose and fell many times from 0.30, 0.46 and 0.20 us on. vref came within 2.5% of its final value at
6.53, 7.89 and 5.91 us, and pgood rose at 9.23, 12.23 and 7.58 us. These figures come from a hand-run deck of the
bias block and regulator that copies the rail_start deck of benches/calibrate.py (schematic, committed design).

## Cause

The kick pulled the mirror gate down with about one unit of current. That turned the start-up sense on, the kick
off again, and the current fell back, because the amplifier output that holds the second stage on was still near
0 V. The amplifier only charged its 2.2 pF from the small input of a barely unbalanced core, so the kick chattered
until the amplifier output had crept up to its running level of about 0.74 V.

## Fix

While the kick is on, a switch connects the amplifier output to a diode copy of the second stage that carries about
11 uA. The current is set by a 136 kOhm rppd from vin, so it follows the core current (VBG over an rppd) over the
corners, and the preset puts the second stage at about one unit. The old kick device still pulls the mirror gate,
because the line carries about 19 pF of gate load and would take over 1 us to swing on the preset alone. When the
sense shows the core running, the kick lets go of both. The charge stays on the compensation capacitor, so the
amplifier starts at its operating point and the kick is not needed again.

In operation the kick node sits near 0 V, so the preset's switch and its current are off. The bias bench's operating
points at tt, ss_hot and ff_cold give every output current, vref, vmid, vlo, vhi and vfine within 0.001% of the
committed design's (largest change -0.0005%, ib_ilfd at ss_hot). With the regulator's new soft start
(ldo-startup.md), the same cold-start deck gives:

| After the step (us) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ready, one rise only | 0.32 | 0.46 | 0.23 |
| vref within 2.5% | 3.95 | 4.95 | 3.15 |
| pgood | 8.23 | 10.77 | 6.42 |

The locktime bench on this branch gives the same pgood times (8.230, 10.770 and 6.421 us) and lock_time_us 24.134,
30.455 and 21.956 at tt, ss_hot and ff_cold (25.13, 31.91 and 23.12 us before), with 15.904, 19.685 and 15.535 us in
the logic after pgood. It took 588, 381 and 630 s of CPU. The cycles bench at tt, which holds the whole top level,
still meets every row (count error 0, sign 1, 45.82 mW, lv stress 1.335 V, swing 1106 mV) in 1785 s of CPU.

vref does not rise above its final value in these runs (0.006 mV at most). Its last 2.5% waits on the regulator's
soft-start filter, which it charges. The core current does overshoot for a moment, which the bias bench's own cold
start shows on a vref that carries only its wiring: ready after 0.31, 0.44 and 0.22 us, with vref 59, 14 and 184 mV
above its final value at tt, ss_hot and ff_cold (benches/bias.sp, schematic, this branch). At the top level only the
regulator takes vref, through its filter. In the bias bench's 10 us vin ramp the core now starts during the ramp, ready
rises 2.80, 3.03 and 1.93 us before its end, and vref peaks at 0.947, 0.946 and 0.946 V (0.942, 0.940 and 0.942 V
before) as the mirror leaves triode near the top of the ramp. With its cold start the bias bench took 10.5, 16.4
and 15.9 s of CPU at tt, ss_hot and ff_cold (8.2, 9.2 and 12.2 s before).

## Attempts

Each row is the cold-start deck above at tt unless it says otherwise, with the regulator as committed before this
change.

| Start-up | Result |
|---|---|
| a mirrored current of a few uA from a kick device into the amplifier output, no limit | vref spiked to 2.32 V at 0.56 us, because the amplifier output ran on to 1.19 V while the mirror gate line still lagged; the operating point from vin = 0 failed at ff_cold |
| the same with a switched diode of a quarter of the second stage as a limit | vref spiked to 1.35 V, because the push was several times the 2 uA aimed at (estimated from its mirror's gate voltage) and the diode held the output at 0.95 V |
| the same with a full copy of the second stage as the diode | ready 1.02 us at tt and 1.78 us at ss_hot, no overshoot, pgood 8.15 and 11.15 us; the operating point from vin = 0 failed at ff_cold (gmin and source stepping) with the deck's nodeset on amp_out, because the push PMOS drove amp_out from vin |
| push into the diode's side of the switch, the kick device setting the current | ff_cold started (ready 0.89 us), but at tt the core stopped at 64% of its current with the kick half on, because the push fell as the kick fell and the diode then held amp_out below its running level |
| the same with a 1.25 times larger push and a PMOS from vin into the sense node for hysteresis | ready 1.32 us at tt and 0.74 us at ff_cold, while at ss_hot the core stopped at 55% with vref at 0.51 V; the hysteresis PMOS only turns on once the kick is near 1.8 V |
| push set by a 272 kOhm rppd through a switch, diode of one finger of the second stage | ready 1.43, 1.79 and 1.06 us, pgood 8.56, 11.18 and 6.59 us, no overshoot |
| the same with the mirror gate pulled by the old kick device | ready toggled from 0.32 us and settled at 1.21, 1.29 and 1.11 us, because the line came up before the preset and the kick chattered |
| the fix with the mirror gate pulled by half a unit (0.5/4 um) | on the bias bench's vref, 15 and 29 mV of overshoot at tt and ss_hot, ready 0.45 and 0.64 us, but the bench's operating point at -40 C with ss_hot models then failed (gmin and source stepping) and gave -2.8 uA, so it was not applied |
| push set by 136 kOhm, full copy of the second stage, mirror gate pulled (the fix) | ready 0.32, 0.46 and 0.23 us, one rise each, pgood 7.60, 10.03 and 5.88 us with the 0.5 us soft start |

With the 0.5 us soft start, the fix lifted the rail to 1.907 V in a cold start at no load at ss_hot (1.832 V before)
and to 1.906 V in the 10 us ramp of benches/ldo.sp, because vref now arrives while the rail is still far behind.
ldo-startup.md describes the regulator's change for that.
