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

Not fixed. A DAC filter of about 50 ns would bring the waits to about a quarter, some 5 us less by hand calculation
(not run), which is an analog change in the bias block. The logic's wait table then follows from t = tau x ln(4 x step).
