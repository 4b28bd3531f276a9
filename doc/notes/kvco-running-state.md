# VCO gain from the running state

## Failure

The model bench, the pump bench and the calibration read Kvco from 2.5 ns oscillator runs that start from the
operating point (564 to 626 MHz/V at 12 GHz). The whole deck's lock-point run of the loop bench, with the oscillators
preset to their running state, gave 446 to 483 MHz/V (CI runs of eba3b26 and f76f142, schematic). The two could not
both describe the loop, and the pump code and every loop figure followed the first.

## Attempts

1. One 60 ns running-state run a corner at the 12 GHz lock point, whose node averages then preset the 2.5 ns gain
   runs. At tt (band 6, trim 47) the gain over 0.489 to 0.529 V came out at 590 MHz/V, against 564 MHz/V from the
   search's own runs over 0.482 to 0.507 V. The state run alone took 385 s of CPU, and the model bench did not
   finish within its 15 minutes (signoff sim model at tt, this branch, 869 s of CPU when it was stopped).
2. The same with a 24 ns state run: 586 MHz/V, within 1% of the 60 ns state, in 176 s of CPU (band 6 at tt,
   schematic, run by hand from the model bench's own header and netlist).
3. A run of the oscillator deck preset from the 60 ns state, with the pump's side of the filter held at 0.5086 V
   for 12 ns and then at 0.5286 V for 30 ns, the rail on the regulator (tt, band 6, 361 s of CPU, run by hand).
   The frequency over 2 ns windows:

| Window | vctrl (V) | VCO (GHz) | Gain from the first hold (MHz/V) |
|---|---|---|---|
| 9 to 11 ns, first hold | 0.5087 | 12.00343 | |
| 3 to 5 ns after the step | 0.5248 | 12.01077 | 456 |
| 9 to 11 ns after the step | 0.5282 | 12.01313 | 497 |
| 27 to 29 ns after the step | 0.5286 | 12.01404 | 533 |

Over the same time the regulator's rail fell by 2.5 mV, which at about -0.3 MHz/mV of pushing takes some 0.8 MHz
off the last window. Taken out, the last window gives about 570 MHz/V, and the frequency was still rising.

## Cause

The varactor gates are AC-coupled to the tank through 240 fF and biased from vvar through 20 kOhm, so with the
varactor's own gate capacitance the gate node relaxes over roughly 10 ns. A step of vctrl moves the gate node with
it through the gate capacitance, and the varactor sees only part of the step until the node has relaxed. A gain read
9 to 14 ns after a step, as the lock-point run reads it, is therefore about 15% low. The loop's crossover (about 2.6 MHz) lies
far below the gate node's corner (about 20 MHz), so the loop sees the relaxed gain, which the 2.5 ns runs read
because each starts with the gate node at its bias. Preset from the running state they read 590 MHz/V over 0.489
to 0.529 V, against 564 MHz/V from the operating point over 0.482 to 0.507 V, so the bias networks' slow settling
moves the gain by a few percent at most.

## Fix

Every bench takes Kvco from 2.5 ns runs preset from a running state (`settled_frequency` in
`benches/calibrate.py`). The calibration of the loop, cycles and settle benches uses the 60 ns state that the loop
bench's lock point also uses, with a central difference 20 mV either side of the calibrated vctrl. The model, jitter
and pump benches use one 12 ns state a corner and run their lock search from it, and take the slope of its last two
probes, which saves the central difference's two runs at each lock point. With a central difference about each
lock vctrl after the search, the model bench took 763 s of CPU at tt (13 minutes 22 seconds of its 15-minute
time-out on a shared host). With the lock search from the state it took 734, 708 and 793 s at tt, ss_hot and
ff_cold, 12 to 13.5 minutes (this branch, schematic). That is still above the 6 to 8 minutes it took before, and
close to its time-out. The
gate node's lag costs the loop an estimated 3 degrees of phase at crossover (about 0.7 of a step at once and the rest
over 10 ns), which the model leaves out.

A 12 ns state in place of the 24 ns one moved the model bench's bandwidths at tt from 3.579, 3.718 and 3.146 MHz to
3.569, 3.708 and 3.150 MHz and its phase margins by under 0.05 deg, and cut the bench from 803 to 632 s of simulator
CPU (model bench at tt, schematic, the first figures from the CI run of commit d3ab6ea, the second from a run of the
same code with the shorter state, both on a loaded machine). The gain benches now use 12 ns.
