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

Attempts 2 to 6 are runs of `benches/loop.py loop` at tt made outside CI, attempts 7 to 10 runs of `signoff sim
signoff/txclk.toml loop --corner tt`, each with the decks of its version. The 0.225 us run alone gave 28.968 ps and
9.57% on the decks of attempt 8 (commit 62252fe). Attempt 10 (the loop bench of commit 1d13b54, run before the ILFD's
fixed capacitor went from 85 to 60 fF) meets the row, and the bench keeps it. In the CI run of commit f76f142, with
the 60 fF capacitor, the loop bench gives 21.189 ps and 10.89%. Attempt 4 met the row with two faults in its start, found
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

## Fixes made

- The lock point is found in the loop's own deck, with the pump's output held at the calibrated vctrl for 30 ns and
  then 20 mV above, vdd18 held at the regulator's operating-point voltage, and each frequency read once the ILFD has
  locked and vctrl has followed. The first frequency is read in three windows from 6 ns on and carried to its end
  value, because the VCO still drifts while the oscillators' bias settles (below).
- The oscillators' start transient, which the source holding vdd18 supplies in the lock-point run, is fed to vdd18
  in the loop run, so that the regulator sees its operating-point load through the start and the rail does not sag.
- The divider preamplifiers and the converter's input are held balanced in the operating point, so the feedback edges
  lie within 3 ps of the 500 MHz grid from the second edge on, and the first edge always gets a reference edge of
  its own.
- The phase detector's flip-flops are preset clear and the pump's dump node to the preset vctrl.
- The model starts at the first reference edge on the grid, from the transistors' state there, and the error is
  divided by the step that was applied.

## Bench stimuli

The loop and ten-cycle decks use ideal sources only outside the blocks, and only to set the start. A current source
from vdd18 to ground carries the oscillators' extra running load in the operating point and is gone by 1.5 ns. A
second one replays the held rail's current of the lock-point run in window means (0.25 ns at the start, 1 ns from
6 ns on) and then an exponential fitted from 16 ns on, for four time constants (about 40 ns at tt). Each
preset node carries a 1 aF capacitor so that KLU accepts its preset. The runs that find the start use ideal sources
as measurement fixtures: the 60 ns state run feeds the oscillators from a source at the regulator's output voltage
and reads their current through a 0 V source, and the lock-point run holds the pump's output and vdd18 with sources.

## What remains

Attempt 10 meets the row by 3 to 4 ps. The lock point is carried to its end value from three windows, but the drift has
more than one time constant: with vctrl and vdd18 held (the lock-point deck run for 50 ns at 0.5029 V, tt) the VCO
runs 0.2 MHz over N fref at 2 ns, 1.1 MHz under at 11 ns and 2.3 MHz under at 35 ns, and still loses 0.11 MHz every
3 ns there, while the oscillators draw 1.46 mA over their running load at the start and 0.10 mA at 44 ns. The end of
the run still shows some of that drift. Attempt 9 showed how the two start errors hid each other: the rail's sag of
about 8 mV in the first 30 ns ran the VCO fast and offset part of the drift, so removing the sag alone raised the
error to 32.0 ps.

A running state that has settled, from an oscillator run long enough to show the drift's slowest time constant,
would remove the rest. The node behind the drift (the bipolars' thermal nodes or the bias block's filtered lines) is
not named yet. The 30 ns hold adds about 3 minutes of CPU to the loop bench.
