# Lock time of the calibration logic

## Failure

The logic bench's lock-time runs put the time from pgood to lock at 19.8, 21.3 and 19.0 us at tt, ss_hot and ff_cold,
the worst of 11.75, 12.0 and 12.25 GHz (lock_time_us on the tables of the signoff run of commit ac96064, model around
the logic). With the regulator's start-up in front, that is over the 20 us limit.

## Cause

The plan's 15.9 us budget holds no wait for the fine trim DAC, which settles with 195 ns. Waiting until it is within a
quarter step before each window costs 0.27 to 0.94 us a window, about 3 us in the trim search and 0.7 us in each of
the four band probes, whose second code is eight fine codes away. At ss_hot the first band probe often reads
unlocked as well (logic-lock-test-step.md), and the side probes add about 2.4 us.

## Fix

The DAC's filter capacitor is 0.25 pF instead of 2 pF. The ILFD's fine varactors add about 0.8 pF on vfine, which the
195 ns figure had left out, so the old time constant was about 260 ns at tt and the old waits left more than a quarter
step. The new time constant is 78 to 100 ns at tt, 88 to 113 ns at ss_hot and 72 to 91 ns at ff_cold over the fine
codes (small-signal impedance of vfine with the bias block, regulator and ILFD in their operating point, schematic).
The logic now waits t = 120 ns x ln(4 x step), and the bench's DAC model settles with 113 ns.

The time from pgood to lock is then 15.9, 17.4 and 15.5 us at tt, ss_hot and ff_cold (lock_time_us, same tables,
model around the logic). The regulator's start-up comes in front of this.

Those figures came from the tables of the signoff run of commit ac96064, whose ring no longer matches the ILFD
(logic-tables-stale.md). On the tables that the locktime bench makes from its own runs, the time from pgood to lock is
16.207, 19.211 and 16.319 us at tt, ss_hot and ff_cold, and with the cold start lock_time_us is 25.434, 31.439 and
23.901 us (locktime bench on this branch, schematic for the cold start and the tables, model around the logic).
doc/calibration.md gives each target's time.
