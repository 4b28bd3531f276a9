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

## Windows and waits from the drawn ILFD

The time from pgood to lock was still 16.2 us at tt and 19.2 us at ss_hot, and the drawn ILFD's vfine settles with
155 to 163 ns at tt, so the waits above leave a one-code step 0.35 LSB short (ilfd-layout-vfine.md). Most of the time
went to 800 ns fine windows, to a lock test in every band probe, with two DAC waits each, and to the fixed 1.2 us
release wait. The drawn ILFD's lock range reaches at least 7.47% beyond the output range at its calibrated code, far
more than the 0.5% that an 800 ns window resolves.

Each attempt below is the worst time from pgood to lock over 11.75, 12.0 and 12.25 GHz at tt, ss_hot and ff_cold
(lock_time_us on the committed tables, model around the logic, this branch).

| Attempt | tt (us) | ss_hot (us) | ff_cold (us) |
|---|---|---|---|
| Before (800 ns fine windows, 113 ns DAC, lock test in every probe, 1.2 us release wait) | 15.904 | 19.685 | 15.535 |
| 400 ns fine windows; waits for a 185 ns DAC to a quarter code averaged over the window; a lock test only for a probe within two counts of the ring's count, its second code the nearest counted code at least four counts from target; 0.77 us release wait | 22.957 | 17.432 | 12.775 |
| Second code only from fine trials 4 to 12 counts from target, not the coarse code | 11.679 | 14.326 | 12.775 |
| A probe keeps the trim of the last probe, whose ring count is known, and decides at once outside target and that count | 10.348 | 13.016 | 11.691 |
| No lock test for a band near one that a lock test found locked | 10.348 | 11.302 | 9.925 |
| The nearer of the last two bands is released | 9.268 | 10.015 | 7.999 |
| The next band is also taken when band 0 was not counted | 9.268 | 8.820 | 7.999 |
| Waits to half a code averaged over the window | 10.904 | 9.192 | 7.293 |
| Lock without waiting for the vwin read once the loop is quiet | 10.904 | 8.917 | 7.022 |
| No band taken as locked without a test while the trim is away from the calibrated code | 10.904 | 8.917 | 7.921 |
| The same logic on the tables of the current blocks | 10.904 | 9.424 | 7.921 |
| The closing comparison takes the next code's count from the search, where the search counted it | 10.904 | 9.023 | 7.921 |
| A lock test's second window starts 64 ns after the trim changes | 9.089 | 8.067 | 7.631 |
| Every probe taken as locked without a test is counted once more when within a count of target (taken out again) | 9.224 | 8.876 | 7.631 |
| Fine trials and band probes end after 200 ns when twice the count lies three counts outside the decision (taken out again) | failed: trim 1.36% high at 11.75 GHz | 7.840 | 7.399 |
| Only band probes end after 200 ns | 8.832 | 8.043 | 9.407 |
| The band below target also taken on a tie | 8.832 | 8.043 | 9.407 |
| The last probe counted once more when its single count leaves the pick within a count (as built) | 9.224 | 8.043 | 7.687 |

The rows from "The same logic on the tables of the current blocks" on use the committed tables of the current blocks,
on which the logic as built before gives 9.424 us at ss_hot instead of 8.917 us.

In the second attempt the only code at least four counts from target was the coarse code, 12% below it, which unlocked
a locked ILFD in the lock test, so side probes followed. Limiting the second code to 4 to 12 counts removed that. The
waits to half a code are shorter in seven of the nine runs, but at 12.0 GHz at tt band 7 (0.74% below target) was
released instead of band 6 (0.36% above), because 400 ns counts resolve 1% and the two distances lie within a count,
so vctrl settled at 0.78 V and a band step followed.

Over the nine runs as built, the trim search takes 1.2 to 4.8 us with its coarse windows, the band search 2.0 to
3.6 us, the release and any band step 0.5 to 1.6 us, and the wait for 256 quiet reference cycles after that up to
1.9 us (state trace of the logic bench's lock-time runs, commit 49cd18c). The last part follows the loop, whose phase
error stays above 100 ps for 0.1 to 1.7 us after a release from vmid in the model, longer the further the lock point
lies from vmid.

## Lock-test waits, half windows and the band pick

At ss_hot most of the time was the trim search (4.3 us) and the band search (3.6 us), whose two lock tests each waited
about 0.35 us for the DAC. A lock test needs no settled DAC, only a free-running ring that moves by more than a count,
so its second window now starts after 64 ns (doc/calibration.md, Band search and lock test). The closing comparison
counted the code above the last one again even when the search had counted it, because the mark of a known count was
cleared by every kept trial in between. It now stays set until the search starts again.

Ending fine trials after 200 ns when their count is far from target changed the phase of every later window. At tt and
11.75 GHz code 46 (1.36% above target) then counted exactly 100 after its two-code DAC step and ended the search, so
the trim check failed. The trim search is therefore left as it was and only band probes end early. A single count of
code 46 can read 100 because its 400 ns window carries a count of quantisation and the DAC's half code of error, which
together exceed the bench's 0.75%. The normal cases pass the check with the search's window phases as built, at
-0.72% and +0.73% in two of them, so any change of those phases can fail it (pending row logic-trim-accuracy).

With the band probes shortened, at ff_cold and 12.0 GHz band 12 (0.71% above target, two counts summing 201 halves)
was released instead of band 13 (0.23% below, one count of 99), and a band step followed. A second count of every
probe taken as locked without a test costs 0.4 to 0.7 us in runs that need none, so only the last probe is counted
again, and only when its single count leaves the two bands about target within a count of each other. Ties go to the
band below target, which tunes on the steeper side of vmid.

## Status

The limit is met, the aim is not. The logic takes 9.224 us at tt, 8.043 us at ss_hot and 7.687 us at ff_cold from
pgood to lock, and the locktime bench gives lock_time_us = 17.454, 18.812 and 14.108 us (commit 49cd18c, one corner at a
time, cold start and tables from the schematic, lock from the model around the logic), against the limit of 20 us and
the 16 us aimed at. The trim search still takes about 4.3 us at ss_hot, of which 1.2 us are DAC waits before its
fine windows and 0.9 us its three coarse windows. No run needs a band step now, but release to lock takes 0.8 to
2.3 us, bound by the loop's settling from vmid and the 256 quiet reference cycles. It is longest at tt, where the lock
points lie 0.1 to 0.15 V below vmid.

## Shorter windows from the drawn ILFD's lock range

With the cold start to pgood (8 to 11 us) in front, the logic's 9.904, 7.992 and 8.263 us from pgood to lock at tt,
ss_hot and ff_cold left lock_time_us near the 20 us limit, against an aim of 16 us. Most of the logic's time went to
400 ns band windows, whose lock tests doubled them, and to the trim search. The drawn ILFD locks at least 7.5% beyond
the band edges (ilfd bench of signoff/ilfd.toml, extracted), so a band probe needs no finer count than the 1% between
neighbouring bands, and the coarse search no finer than the 2% overlap of the fine range.

Every window of fb/2 resolves twice as finely when it counts fb's own edges, which the counter already gives for the
trim search. The band windows now count edges for 200 ns and the coarse windows for 104 ns, with the resolution of the
former 400 ns and 200 ns windows. The side probes became a walk of the trim in steps of three counts, sized from the
ring's slope that the trim search measured (logic-lock-test-step.md), the release wait comes from the loop model's
settling, and the lock test's second code from the slope when the search counted no code 4 to 12 counts from target.

Each row gives the worst time from pgood to lock over 11.75, 12.0 and 12.25 GHz at each corner
(`python3 tb/locktime.py tt ss_hot ff_cold` on tb/tables, pgood high, model around the logic) and the logic bench
(`signoff sim signoff/txclk.toml logic`, every case, first_probe_narrow then listed as a miss).

| Attempt | Change | tt (us) | ss_hot (us) | ff_cold (us) | Logic bench |
|---|---|---|---|---|---|
| 0 | Logic as found: 400 ns band windows, fixed side codes 5 and 5 + 8 fine codes out, 0.77 us release wait | 9.904 | 7.992 | 8.263 | pass, first_probe_narrow fails (listed miss) |
| 1 | Band windows count fb's edges for 200 ns, a probe far from target ends after 80 ns | 8.176 | 6.912 | 6.815 | pass; first_probe_narrow locks only after two restarts with flag band (14.258 us), by the window phase of its third attempt |
| 2 | As 1, with the side probes as a walk in steps of four counts from the first side code (not kept) | 8.176 | 6.912 | 6.815 | not run; a trace of first_probe_narrow fails its first attempt, band 4's VCO (5.1% below target) falls between the pairs |
| 3 | As 1, with a walk in steps of three counts that starts from a settled count of the calibrated trim | 8.176 | 6.912 | 6.815 | pass; first_probe_narrow locks without restart (9.203 us) |
| 4 | As 3, with fine trials that end at their half when twice the half's edges lie three half counts from target (taken out again) | 8.330 | 6.312 | 8.160 | not run |
| 5 | As 3, with coarse windows of fb's edges for 104 ns | 8.506 | 6.975 | 8.360 | pass, first_probe_narrow 6.084 us |
| 6 | As 5, with the release wait at 0.61 us, the lock test's second code from the slope when no counted code serves, and a walk side with no room at the end of the fine range left out (as built) | 8.506 | 6.975 | 8.360 | pass, every case, first_probe_narrow 6.037 us |

The three targets decide a row's figure by chance. A tie in the trim search's closing comparison costs two more
400 ns windows (about 1 us), and a band released with its lock point 0.15 V or more from vmid settles up to 1 us later,
and any change of a window's length moves the phase of every later count and so where these fall. At 12.25 GHz at tt
attempt 5 meets a tie (codes 78 and 79) that attempt 3 did not, and at 12.0 GHz at ff_cold it releases band 12 at
0.395 V instead of band 13. A hand-run of the bench's run_case at eleven targets from 11.75 to 12.25 GHz in 50 MHz
steps on tb/tables (pgood high) shows the change better:

| Attempt | tt mean, worst (us) | ss_hot mean, worst (us) | ff_cold mean, worst (us) |
|---|---|---|---|
| 0 | 8.318, 9.913 | 7.492, 10.064 | 7.876, 9.114 |
| 3 | 6.729, 8.176 | 6.373, 7.608 | 6.316, 8.171 |
| 4 | 6.764, 8.330 | 6.090, 7.893 | 6.140, 8.160 |
| 5 | 6.846, 8.506 | 6.089, 8.590 | 6.274, 8.360 |
| 6 | 6.851, 8.506 | 6.066, 8.347 | 6.282, 8.360 |

Attempt 4 saved 0.2 us on average at ss_hot and ff_cold and nothing at tt, with its half-window decisions on the
trim that the 0.75% check rests on, so it was taken out. The coarse windows of attempt 5 save 96 ns a coarse code,
which the lottery of ties and band picks hides at these targets. The release wait changes nothing in these runs,
since none steps a band.

In the runs of attempt 6 the trim search takes 1.6 to 4.3 us, the band search 0.8 to 2.1 us, and the release with the
wait for 256 quiet reference cycles 0.7 to 2.5 us (state trace of the lock-time runs). The last part is the loop's
settling from vmid and the lock detector's 0.51 us of quiet, which no window of the logic shortens.

## Status

The logic takes 8.506, 6.975 and 8.360 us from pgood to lock at tt, ss_hot and ff_cold (attempt 6), against 9.904,
7.992 and 8.263 us before, and 6.85, 6.07 and 6.28 us on average over eleven targets, against 8.32, 7.49 and 7.88 us.
Added to the cold start of the pending row regulator-startup (8.23, 10.77 and 6.42 us to pgood), that is about 16.7,
17.7 and 14.8 us, a sum of separate runs and not a locktime bench run, so the 16 us aim is still missed at tt and
ss_hot. What remains of the logic's share is the trim search's 400 ns fine windows, which the 0.75% trim check needs,
and the loop's settling after release.
