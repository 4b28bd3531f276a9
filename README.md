# txclk

txclk is a 12 GHz transmit clock macro on IHP SG13G2 for the half-rate serializers of a 24 Gb/s link. It is an
integer-N charge-pump PLL with a 500 MHz reference and N = 24, and it carries its own 1.8 V regulator so that the
oscillator never sees the noisy 2.5 V input directly. The first divider is a three-stage differential ring that runs
as an injection-locked divide-by-3 near 4 GHz. Its npn13G2 stages have sg13_lv NMOS loads whose gates the VCO tank
drives through MIM capacitors (load injection). Three CML divide-by-2 stages and a CML-to-CMOS converter follow, so
N = 3 x 2 x 2 x 2.

```
 ref 500 MHz -> PFD -> pump -> filter -> vtune -> VCO (LC, 16 bands) -+-> outbuf -> clk_p/n 12 GHz
                 ^      ^ icp    ^ preset            ^ band  ^ vco_en  |
                 |      +--------+------ codes ------+-------+         v tank (load injection)
                 +---- fb 500 MHz <- cml2cmos <- /2 <- /2 <- /2 <- ILFD /3 (trim)
   vin 2.5 V -> ldo -> vdd18 (VCO, ILFD, outbuf), pgood      vdd 1.2 V: dividers, PFD, pump
   bias: bandgap currents, regulator reference, vmid, vwin levels, ILFD fine-trim DAC, ready
   vwin: window comparators on vtune;  PFD lock window flag
```

Every block is a hand-written SPICE subcircuit in `blocks/`, and `blocks/txclk.sp` connects them. The calibration
logic is synthesisable SystemVerilog in `rtl/`, with a cocotb bench in `tb/` that closes it around the loop model.
The ILFD is drawn by a gdstk script (`layout/ilfd.py`, described in `doc/ilfd_layout.md`) and signed off as a drawn
block in its own configuration, `signoff/ilfd.toml`, while the loop's benches still simulate its schematic. The logic
goes through the stock OpenROAD flow by `make flow` (`doc/flow.md`), outside CI for now. `signoff/pending` lists these
with every other open item.

## Results

Every figure below comes from the schematic (hand-written netlists with estimated wire loads) or from the model
with parameters taken from transistor runs at the same corner, except the drawn ILFD's row, which comes from its
extracted layout, and the flow's rows, which come from the flow's own extraction of the routed logic. The runs are the benches of `signoff/txclk.toml` at the corners tt, ss_hot (slow, 125 C, low
supplies) and ff_cold (fast, -40 C, high supplies), as `make test` runs them, in the CI run of commit f76f142 on a
clean clone unless the row says otherwise.

| Row (specification limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Output range, every corner covers 11.75 to 12.25 GHz | 10.93 to 13.08 GHz | 10.28 to 12.34 GHz | 11.68 to 13.84 GHz | vco bench, schematic |
| Band overlap, at least 25% | 43.2% | 34.1% | 40.8% | vco bench, schematic |
| ILFD lock at its calibrated code covers 11.75 to 12.25 GHz | 10.82 to 13.23 GHz | 10.77 to 13.17 GHz | 10.81 to 13.21 GHz | ilfd bench, schematic; the search stops at 10% either way |
| ILFD lock, 4 mismatch samples | 10.78 to 10.84 GHz low edge, 13.18 to 13.25 GHz high edge, every sample | | | ilfd bench at tt, schematic |
| Drawn ILFD at its calibrated code, least reach of its lock range beyond 11.75 and 12.25 GHz, at least 0% | 7.47% | 7.69% | 7.49% | ilfd bench of signoff/ilfd.toml on the extracted layout (fingers merged, isolated wells' junctions added), CI run of f76f142; the search stops at 10% either way, so each is a lower bound |
| Loop bandwidth, 2.8 to 5.2 MHz at each lock point that calibration picks for 11.75, 12.0 and 12.25 GHz | 4.35 to 4.72 MHz | 4.86 to 5.20 MHz | 4.35 to 4.71 MHz | model bench: model with Icp, local Kvco and the corner's filter from transistor runs |
| Phase margin, at least 55 deg | 66.7 to 67.8 deg | 61.7 to 63.0 deg | 69.4 to 70.2 deg | model bench, as above |
| Random jitter, 10 kHz to 100 MHz, at most 1.5 ps rms (stretch 1.0) | 0.958 ps | 1.098 ps (stretch missed) | 0.788 ps | model bench: estimate from impulse sensitivities and .noise of each device, reference taken as noiseless |
| Supply-induced jitter, 50 mV at 10 MHz on vin, at most 1.0 ps peak (stretch 0.5) | 0.895 ps | 0.879 ps | 1.063 ps (not met) | model bench: regulator rejection, VCO pushing runs, model error transfer |
| Lock time from cold start, at most 20 us | 25.1 us (not met) | 29.7 us (not met) | 23.1 us (not met) | model bench: regulator cold start on transistors, then the logic around the model on recorded tables |
| Reference spur, at most -42 dBc | -83.74 dBc | -87.25 dBc | -80.29 dBc | pump bench: ripple on vctrl from the PFD, pump, filter, vwin and bias with real edges in phase, Kvco from VCO runs in the same bench |
| Reference spur, 8 mismatch samples | -85.44 to -81.82 dBc, every sample | | | pump bench at tt, schematic, the calibrated pump code alone in each sample |
| Regulator output, 1.71 to 1.89 V at 0 and 20 mA | 1.797 to 1.804 V | 1.797 to 1.816 V | 1.792 to 1.797 V | ldo bench, schematic |
| Regulator phase margin, at least 45 deg | 60.4 deg | 57.9 deg | 62.1 deg | ldo bench, schematic |
| lv device stress while vin ramps, at most 1.5 V | 1.20 V | 1.14 V | 1.26 V | ldo bench, schematic |
| Whole transistor loop, lock error over the last 50 cycles, at most 25 ps | 21.19 ps | | | loop bench at tt, whole transistor loop, schematic, 0.225 us |
| Model against the transistor loop, at most 20% | 10.89% | | | loop bench at tt, model from the first reference edge |
| Settling run, lock error over the last 50 cycles, at most 25 ps | 9.32 ps | no value: the bench stopped at its divider-delay check in that run (see below) | 12.15 ps | settle bench: behavioural VCO and dividers fitted at the corner, bias, PFD, pump, filter and vwin as transistors |
| Model against the settling run, at most 20% | 16.47% | no value, as above | 14.49% | settle bench |
| VCO cycles a reference cycle, exactly 24 | 24 | 24 | 24 | cycles bench, the VCO's phase advance over each of ten reference cycles after ten in lock, schematic |
| Pump correction of the right sign | right | right | right | cycles bench, schematic |
| Power at typical, at most 60 mW | 45.7 mW | | | cycles bench (vin 41.1 mW, vdd 4.7 mW), schematic |
| lv device stress in lock, at most 1.5 V | 1.335 V | 1.258 V | 1.388 V | cycles bench, every sg13_lv device of the top level, schematic |
| Clock swing into 100 fF a side, at least 500 mV | 1113 mV | 964 mV | 1215 mV | cycles bench, schematic |
| Logic bench, no failed case | 0 failed | | | logic bench: cocotb on Icarus around the loop model (no corner) |
| Reset test, no unknown output | 0 unknown | | | logic bench: Icarus reset test (no corner) |
| Stock flow, no negative setup slack at slow and fast with a 5% derate | 0.1615 ns | | | make flow, outside CI: OpenROAD-flow-scripts on ihp-sg13g2, the flow's RC extraction of the routed logic, both Liberty corners, run on commit 0ba44af; CI does not run it yet |
| Stock flow, no negative hold slack | 0.1094 ns | | | make flow, as above |
| Stock flow, routed with no violation | 0 | | | make flow, as above |

The loop bench at tt runs the calibration, a 60 ns run of the oscillators with their rail held that gives their
running state, a 44 ns lock-point run of the whole deck with the rail held, and the 0.225 us loop transient of
136,554 time points in 3358 s of CPU (25 ms a point with the KLU solver, in CI beside the other
benches). Its lock transient is `doc/lock_tt.png`. The lock point is held 30 ns and carried to its end value from
three windows, because the VCO still drifts while the oscillators' bias settles, and the oscillators' start
transient is fed to the rail as the held rail supplied it, so that the regulator does not sag. With both the loop meets the row by a few picoseconds.
The attempts and what remains are in `doc/notes/loop-static-offset.md`.

The pump bench gives a net charge of 1.48, 2.17 and 1.80 fC per reference cycle with the edges in phase at the lock
point at tt, ss_hot and ff_cold, with the PFD of own flip-flops (0.61, 0.55 and 1.16 fC with the kit flip-flops it
replaced). With the kit flip-flops the PFD and pump's own offset put the feedback edge 4.87, 0.64 and 7.87 ps ahead
(`make pump-offset`, schematic, doc/notes/pfd-pump-offset.md); that sweep has not been rerun with the new PFD. Trimmed at -40 C and
held at 125 C, and the reverse, the ILFD (with its earlier 85 fF fixed capacitor) stays locked from 11.16 to 12.86 GHz with tt, ss and ff models, because
a PTAT share of its bias makes up most of the ring's drift (`benches/ilfd_hold.sp`, doc/notes/ilfd-temperature-hold.md).

The drawn ILFD (`layout/ilfd.py`, `doc/ilfd_layout.md`, plot in `doc/ilfd_layout.png`) covers 24,772 um2
(203.8 x 121.5 um) and carries 2,257 fF of extracted wiring capacitance, both from the CI run of f76f142. Of that,
916 fF is Magic's wiring, 927 fF p-well junction and 413 fF nBuLay-to-substrate junction (whole run of
signoff/ilfd.toml on commit 6929de7). Its fixed ring capacitor went from 85 to 60 fF a side so that the drawn ring
reaches its 4 GHz target at ss_hot. The loop's benches simulate the schematic with that value and estimated wire
loads until the extraction goes back into the loop (pending row extracted-loop).

Four faults are planted by signoff in copies of the project: the loop filter's R1 drawn at a quarter of its length
(caught by phase_margin), the VCO's largest band capacitor drawn at the size of the next (band_overlap), the
logic's trim comparison reversed (logic_bench), and in the drawn ILFD an injection capacitor's tab that stops short
of its load gates (caught by LVS in signoff/ilfd.toml). The patches are in `tests/faults/`.

The loop's own model is in `model/` and is described in `doc/model.md`, with the jitter estimate. The calibration
logic, its registers and its bench are in `doc/calibration.md`, and the design review with its cases in
`doc/design_review.rst`.

## Setting up

You need the machine's `ngspice`, Magic, Netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11,
`PYTHON_EXE` naming a Python with the klayout module (the ILFD's device cells come from the kit's PCells), and the
`signoff` command. `make flow` also needs OpenROAD, Yosys and the stock flow at `FLOW_HOME`.
Both make commands below first build a virtual environment in `.venv` from `requirements.txt`, and signoff's benches
run with it. `signoff` is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. While items stand on `signoff/pending` its last line is `SIGNOFF OPEN`.

Run the main job, the whole transistor loop at the typical corner and its lock plot (`doc/lock_tt.png`):

```
make loop
```

Run the tests, as CI does (`.ci/run` installs the system packages and calls this):

```
make test
```

`make test` runs pytest on the measurement code, the model and the logic's table generator, then `signoff run` on
every configuration in `signoff/`, then prints `signoff/pending`. The CI run of commit f76f142 on a clean clone ran txclk's spec check in 4813 s (80 minutes) on 6 of the 8 cores,
beside the ILFD's configuration on the other two, with the loop bench at tt the longest run (80 minutes under that
load). That is well over the hour that CI aims at. `make signoff` now gives txclk every core, since the ILFD's run ended within 15 minutes and left its two cores idle. Its settle bench stopped at ss_hot at a divider-delay check, which
was mended after the run (the delay is now read from 5 ns on) and has not been through a whole CI run since. `make layout` draws the ILFD, `make flow` runs the logic through the stock flow (outside CI for now), `make bench BENCH=vco CORNER=ss_hot` runs one
bench at one corner, `make logic` the logic bench, `make noise CORNER=tt` the model bench with its phase-noise plot, and
`make pump-offset CORNER=tt` the PFD and pump's offset sweep.

All of the Python packages that the project imports are served by the registry, so none was replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and txclk.sp, the top level |
| benches/ | ngspice benches of the blocks, and the scripts of the model, loop, settle, ten-cycle and pump runs |
| rtl/ | the calibration logic in SystemVerilog |
| layout/ | the ILFD's gdstk script, its device cells and the extraction's clean-up |
| flow/ | the logic's run through the stock OpenROAD flow, its constraints and report reading |
| tb/ | the logic's cocotb bench, reset test and the tables of its analog model |
| measure/ | measurement code that the benches use |
| model/ | the sampled z-domain loop model |
| signoff/ | txclk.toml and ilfd.toml, their locked limits and the list of open items |
| tests/ | pytest cases, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review, design notes, model guide and plots |
