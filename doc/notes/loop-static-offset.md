# Whole-loop lock error at the typical corner

## Failure

The whole transistor loop at tt (loop bench, schematic) starts from the calibrated codes (band 6, trim 69, icp 0),
vctrl preset to its lock point and the reference 200 ps late. lock_tt asks for at most 25 ps over the last 50
reference cycles of the run (0.245 us for attempts 1 to 8, 0.225 us since), and model_agreement for at most 20% of
the step.

| Attempt | Start of the run | Lock error (ps) | Model error (%) |
|---|---|---|---|
| 1 | filter preset to 0.497 V from 2.5 ns open-loop runs, 0.25 us | 30.8 | 18.0 |
| 2 | filter preset to a lock point found in the loop's own deck with vctrl forced by an ideal source (0.4942 V), dividers preset, rail preset to 0.80 mA of running load, 0.245 us | 75.4 | 40.4 |
| 3 | as 2, with the oscillators, the bias block and every bipolar's thermal node preset to their running averages (lock point 0.4872 V) | 66.7 | 36.0 |
| 4 | as 3, with the lock point found through the loop filter (0.5047 V) | 24.912 | 37.67 |
| 5 | as 4, with the dividers' first edge always paired, and the second lock-point frequency read 9 ns after its step | stopped at 190 ns, when the pump's start was found | |
| 6 | as 5, with the phase detector reset and the pump's dump node preset (lock point 0.5002 V, 483 MHz/V) | 34.152 | 12.08 |
| 7 | as 6, with the PFD of own flip-flops, the ILFD's PTAT bias share, the 0.25 pF trim DAC filter and a bandgap start-up aid that was later removed (lock point 0.5003 V) | 35.557 | 12.83 |
| 8 | as 7, with vdd18 held at its operating point in the lock-point run (lock point 0.5029 V, 450 MHz/V) | 29.363 | 9.63 |
| 9 | as 8 with the 0.225 us run, and the oscillators' start transient, as the held rail supplied it in the lock-point run, fed to vdd18 from the bench so that the regulator sees its operating-point load (lock point 0.5031 V, 446 MHz/V) | 32.048 | 11.69 |
| 10 | as 9, with the lock point held for 30 ns and its frequency carried to its end value from three windows (lock point 0.5076 V, 482 MHz/V) | 21.916 | 10.77 |
| 11 | no source on the rail and no lock-point run: the filter, the pump and the PFD preset to the calibrated vctrl (0.5086 V), the oscillators to their running state, the loop closed for 14 reference cycles before the step, 0.225 us after it, and the model with calibration's Kvco (564 MHz/V) and Icp | 18.076 | 16.13 |

Attempts 2 to 6 are runs of `benches/loop.py loop` at tt made outside CI, attempts 7 to 11 runs of `signoff sim
signoff/txclk.toml loop --corner tt`, each with the decks of its version. Attempt 11 is the loop bench of commit c829ac3
(schematic). The 0.225 us run alone gave 28.968 ps and
9.57% on the decks of attempt 8 (commit 62252fe). Attempt 10 (the loop bench of commit 1d13b54, run before the ILFD's
fixed capacitor went from 85 to 60 fF) met the row, and so did the CI run of commit f76f142 on the same start, with
the 60 fF capacitor (21.189 ps and 10.89%). Both met it through the bench's start, not the design: a current source
on vdd18 replayed the oscillators' start through the judged run, so that the regulator never saw it, and the lock
point was carried from a 30 ns hold to an end value that no run reached. Attempt 11 removes both (below). Attempt 4 met the row with two faults in its start, found
afterwards: the unpaired first feedback edge and the phase detector left set in the operating point (below).
With them removed, and the lock-point gain read once vctrl has settled, the loop gives 34.2 ps (attempt 6).

## Cause

The loop settles onto whatever lock point the bench presets it to, and then carries the difference to the true one
through its slow integral path. With R1 C1 = 1.2 us, a preset error dV holds the phase near dV T / (R1 Icp), about
2.4 ps for each millivolt at tt, for microseconds. These errors were found in turn.

- Attempt 1 preset the filter from open-loop runs of 2.5 ns, before the ILFD had pulled the VCO in.
- Attempts 2 and 3 forced vctrl with an ideal source to find the lock point. That source shorts the varactor's RF
  current to ground, while in the loop it flows through C3 and R3, and the VCO read 7.2 MHz fast (11.9966 against
  11.9893 GHz at 0.4872 V, oscillator deck at tt, schematic). The bench holds the pump's output instead.
- The oscillators, the bias block and the bipolars' thermal nodes start in their operating point, and the ILFD takes
  about 8 ns to lock. They are preset to their running state from a 60 ns run with the rail held.
- The dividers' first feedback edge comes from the converter's start-up, 0.37 ns after its grid point. Attempt 4
  paired it with a reference edge of its own only when it lay more than a quarter period off the grid, so there its
  grid partner fell before the start of the run, and the phase detector held the pump down for 1.8 ns, taking vcp
  100 mV low.
- The operating point left the phase detector's down flip-flop set. The pump then steered its up source into the
  dump node in the operating point and charged it to 1.18 V, and the dump buffer's 10 uA took over 100 ns to bring it
  back, while every switching of the up current onto the output shared that charge. After the reference step the
  pump delivered net up charge for about 40 ns although the feedback was 200 ps early. This was the model error of
  attempts 2 to 4.
- The lock-point run read its second frequency 2 to 6 ns after a 20 mV step of the pump's output, while vctrl was
  still following through R3 and C3 with the varactor's load (about 2.4 ns), so the gain read 336 instead of about
  480 MHz/V and the model of attempt 4 ran too slow.
- The rail sags by 4 to 5 mV in the first 20 ns of the lock-point run and by up to 7.7 mV in the loop, and comes back
  over some 200 ns (regulator crossover near 0.2 MHz). The VCO pushes by about -0.3 MHz/mV, so the lock point read on
  the sagging rail lay about 2.6 mV low, and the loop's own sag moves C1 down by about 3 mV while it lasts.

## The bench's start

The loop bench now starts the way the design would be in lock, set by initial conditions only, and lets the loop
itself settle the rest before the step.

- The filter's three nodes, the pump's output and its dump node are preset to the vctrl that calibration returns,
  and the phase detector's flip-flops are preset clear. No lock-point run is made.
- The oscillators, the bias block and the bipolars' thermal nodes are preset to their running state from a 60 ns run
  of the oscillators on a rail held at the regulator's voltage. A current source carries their extra running load
  in the operating point and is gone by 1 ns, as are the kicks into the tank and the ring.
- The divider preamplifiers and the converter's input are held balanced in the operating point. A 10 ns run of the
  same deck, with the reference following fb through an ideal buffer so that the phase detector sees both edges
  together, gives the feedback edges on which the 500 MHz reference is placed. The dividers' first edge (0.087 ns
  at tt, 0.37 ns off the grid) gets a reference edge of its own.
- The loop then runs closed for 14 reference cycles, the reference steps 200 ps late, and the run goes on for
  0.225 us. lock_error_ps is judged over its last 50 cycles.
- The model starts at the first stepped edge from the transistors' filter state, with calibration's Kvco and the
  Icp that the pump gives at that code and vctrl, as in the model bench. The VCO's offset from N fref there is taken
  from the slide of the last four feedback edges before the step.

Apart from the supplies and the reference, every ideal source of the judged run is gone within its first
nanosecond (tests/test_loop_deck.py checks the deck). Each preset node carries a 1 aF capacitor so that KLU
accepts its preset. Ideal sources remain only in the runs that find the start: the 60 ns state run feeds the
oscillators from a source at the regulator's voltage, and the anchor run buffers fb into the reference.

## What the start shows

In attempt 11 calibration gives band 6, trim 47, icp code 0, vctrl 0.5086 V and Kvco 564 MHz/V. During the 14 closed
cycles before the step vdd18 sags from 1.8003 to 1.7922 V, because the oscillators draw more than their running
load while they start and the regulator's loop crosses over near 0.2 MHz. The VCO pushes by about -300 MHz/V, so it
runs fast, and the loop takes vctrl from 0.5086 to 0.5032 V while the feedback slides to 5.4 ps early. At the step
the feedback edges give the VCO 4.7 MHz over N fref.

After the step the rail comes back over some 200 ns (1.8003 V again at 236 ns), and the VCO slows with it. C1 has
meanwhile followed the sag to 0.5045 V, 4 mV under the preset, and R1 must carry the difference, which holds the phase
near 2.4 ps a millivolt late. The error crosses zero near 177 ns and ends at +18.08 ps at 252 ns, still rising by
0.13 ps a cycle. Over the last 50 cycles it spans -16.8 to +18.1 ps, so lock_error_ps is 18.076.

The model starts at the step from the transistors' filter state with the VCO's offset there held, and settles to
-14 ps. Its largest difference from the transistors, 32.3 ps (16.13% of the step), comes at the end of the run,
where the rail's return has slowed the VCO. Before that, from 60 to 130 ns, the transistors lag the model by up to
23 ps. That fits the pump's shortfall after a large step that the pending row pump-dump-amplifier describes, which
this run does not separate from the rail.

The loop transient of attempt 11 has 154,396 time points in 3923 s of CPU (25.4 ms a point on the shared machine),
and the whole bench took 4772 s. The 44 ns lock-point run of the earlier start is replaced by a 10 ns anchor run, and
the loop transient grows by the 30 ns before the step, so the bench runs 265 ns of the whole deck against 269 ns
before.

## What remains

lock_tt is met in attempt 11, but the run ends 0.225 us after the step, a fifth of R1 C1, with the error still
rising. C1 sits 4 mV under the lock vctrl after the sag, which holds the phase near +10 ps until R1 C1 takes it out.
Whether the error stays under 25 ps after 254 ns has not been run.

The cause is the design's, not the bench's. The oscillators' start sags vdd18 by 8 mV for some 200 ns, and the VCO's
pushing turns that into 2.4 MHz, which the loop stores on C1. A varactor bias that does not follow vdd18 (pending
row vco-pushing) would remove most of it, and a regulator loop that answers a 1 mA load step faster would shorten it.

## A run twice as long

The loop bench at tt was run once with the loop run to 0.45 us after the step instead of 0.225 us (a hand-run through
signoff sim of commit 6fa3a24 with LOOP_STOP changed, schematic, with the former single-stage dump amplifier). Up to
0.225 us it repeats the committed bench's run (19.94 ps at most over the 50 cycles that the bench judges). The error
then peaks at 20.87 ps between 0.255 and 0.35 us after the step and falls to 17.0 ps at 0.45 us, 0.04 ps a cycle at
the end, so it stays under 25 ps through the whole run. The last 50 cycles of that run span 16.96 to 19.08 ps. The
transient took 290,757 time points in 6474 s of CPU. The run was not repeated with the two-stage dump amplifier.
