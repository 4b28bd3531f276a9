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
logic is synthesisable SystemVerilog in `rtl/`, with a cocotb bench in `tb/` that closes it around the loop model,
and it goes through the stock OpenROAD flow as a bench of its own (`doc/flow.md`). The ILFD is drawn by a gdstk
script (`layout/ilfd.py`, described in `doc/ilfd_layout.md`) and signed off as a drawn block in its own
configuration, `signoff/ilfd.toml`, and every bench of txclk that holds the ILFD simulates its extraction.
`signoff/pending` lists every open item.

The VCO's varactor gates, its replica switch and its band switches take their levels from a copy of its bandgap bias
current into a ladder of rppd, not from the 1.8 V rail, so the VCO pushes by about -10 MHz/V from the rail instead
of -300 MHz/V (doc/notes/vco-pushing-bias.md). One table of pump codes by band (`model/pump_table.py`, which writes
`rtl/icp_table_pkg.sv` and `model/pump_table.csv`) serves the logic, the benches and the model, and every loop figure
takes the VCO's gain from runs that start in the oscillators' running state.

## Results

Every figure below comes from the schematic (hand-written netlists with estimated wire loads) with the ILFD as the
extraction of its drawn layout wherever a bench holds it ("ILFD extracted"), or from the model with parameters taken
from those transistor runs at the same corner. The drawn ILFD's own row comes from its extracted layout alone, and the
flow's rows come from the flow's own extraction of the routed logic. signoff labels the txclk rows "schematic", since
txclk's configuration is of kind models. The runs are the benches of `signoff/txclk.toml` at the corners tt, ss_hot
(slow, 125 C, low supplies) and ff_cold (fast, -40 C, high supplies), as `make test` runs them, in the CI run of
commit 321a5ef on a clean clone (8 cores, empty HOME). That run ended SIGNOFF PASS for the ILFD's configuration and
SIGNOFF FAIL for txclk, because the vco bench and the coldstart bench stopped at ff_cold on a time step too small.
Both benches now start differently, and their ff_cold figures below come from `signoff sim` of the final benches
(doc/verification.md). Rows that stand on `signoff/pending` are marked there.

| Row (specification limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Whole transistor loop, lock error over the last 50 cycles, at most 25 ps | 22.76 ps |  |  | loop bench at tt, whole transistor loop, schematic, ILFD extracted |
| Model against the transistor loop, at most 20% | 10.45% |  |  | loop bench at tt, model from the step |
| Settling run, lock error over the last 50 cycles, at most 25 ps | 12.25 ps | 15.91 ps | 20.99 ps | settle bench: behavioural VCO and dividers fitted at the corner (ILFD extracted), the rest as transistors, largest step 7.5 ps |
| Model against the settling run, at most 20% | 10.60% | 10.22% | 10.69% | settle bench |
| VCO cycles between feedback edges, within half a cycle of 24 (count error 0) | 0 | 0 | 0 | cycles bench, ten cycles after 20 in lock, schematic, ILFD extracted |
| Pump correction of the right sign | 1 | 1 | 1 | cycles bench, schematic, ILFD extracted |
| Power at typical, at most 60 mW | 46.1 mW |  |  | cycles bench, schematic, ILFD extracted |
| lv device stress in lock, at most 1.5 V | 1.335 V | 1.287 V | 1.388 V | cycles bench, every sg13_lv device of the top level, schematic, ILFD extracted |
| Clock swing into 100 fF a side, at least 500 mV | 1094 mV | 951 mV | 1193 mV | cycles bench, schematic, ILFD extracted |
| Lowest frequency of any band in the pump window, at most 11.75 GHz | 10.93 GHz | 10.28 GHz | 11.66 GHz (final bench) | vco bench, schematic, ILFD extracted |
| Highest frequency of any band in the pump window, at least 12.25 GHz | 13.08 GHz | 12.36 GHz | 13.81 GHz (final bench) | vco bench, schematic, ILFD extracted |
| Band overlap, at least 25% | 44.4% | 39.7% | 44.5% (final bench) | vco bench, schematic, ILFD extracted |
| ILFD lock at its calibrated code, low edge at most 11.75 GHz | 10.76 GHz | 10.78 GHz | 10.76 GHz | ilfd bench, ILFD extracted; the search stops at 10% either way |
| ILFD lock at its calibrated code, high edge at least 12.25 GHz | 13.15 GHz | 13.18 GHz | 13.15 GHz | ilfd bench, ILFD extracted |
| ILFD lock, 4 mismatch samples, low edge | 10.79 to 10.83 GHz |  |  | ilfd bench at tt, ILFD extracted |
| ILFD lock, 4 mismatch samples, high edge | 13.19 to 13.24 GHz |  |  | ilfd bench at tt, ILFD extracted |
| Drawn ILFD, least reach of its lock range beyond 11.75 and 12.25 GHz, at least 0% | 7.52% | 7.73% | 7.51% | ilfd bench of signoff/ilfd.toml on the extracted layout; the search stops at 10% either way, so each is a lower bound |
| Loop bandwidth, 2.8 to 5.2 MHz at each lock point that calibration picks for 11.75, 12.0 and 12.25 GHz | 3.60 to 3.75 MHz | 3.21 to 4.53 MHz | 3.11 to 3.85 MHz | model bench: model with the table's Icp, the running-state Kvco and the corner's filter from transistor runs (ILFD extracted) |
| Phase margin, at least 55 deg | 69.5 to 70.0 deg | 64.2 to 68.9 deg | 71.4 to 73.1 deg | model bench, as above |
| Random jitter, 10 kHz to 100 MHz, at most 1.5 ps rms (stretch 1.0) | 0.588 ps | 0.801 ps | 0.309 ps | jitter bench: estimate from impulse sensitivities and .noise of each device, reference taken as noiseless, ILFD extracted |
| Supply-induced jitter, 50 mV at 10 MHz on vin, at most 1.0 ps peak (stretch 0.5) | 0.021 ps | 0.014 ps | 0.057 ps | jitter bench: regulator rejection, VCO and buffer pushing runs, model error transfer |
| Lock time from cold start, at most 20 us | 13.37 us | 16.29 us | 12.04 us | locktime bench: regulator cold start on transistors into the oscillators' own load, the regulator's answer to the logic's vco_en edges as the logic's pgood, the logic around the model on tables from its own runs (ILFD extracted); pgood after 6.45, 8.95 and 4.82 us, no restart |
| Reference spur, at most -42 dBc | -83.6 dBc | -88.6 dBc | -79.9 dBc | pump bench: ripple on vctrl with real edges in phase at the calibrated codes, running-state Kvco, schematic, ILFD extracted |
| Reference spur, 8 mismatch samples | -82.9 to -81.0 dBc |  |  | pump bench at tt, schematic, ILFD extracted |
| Regulator output, at least 1.71 V at 0 and 20 mA | 1.797 to 1.804 V | 1.797 to 1.816 V | 1.792 to 1.797 V | ldo bench, schematic |
| Regulator output, at most 1.89 V | 1.797 to 1.804 V | 1.797 to 1.816 V | 1.792 to 1.797 V | ldo bench, schematic |
| Regulator phase margin, at least 45 deg | 60.4 to 105.0 deg | 57.9 to 111.7 deg | 62.1 to 103.2 deg | ldo bench, schematic |
| lv device stress in a cold start, vin first and vdd first, at most 1.5 V | 1.288 V | 1.220 V | 1.352 V (final bench) | coldstart bench, every sg13_lv device of the top level, schematic, ILFD extracted; the vdd-first run with damped trapezoidal integration, which reads peaks 13 to 25 mV low |
| vdd18 through the logic's vco_en edges, 1.71 to 1.89 V, no pgood fall, lv stress at most 1.5 V (pending) | 1.792 to 1.802 V, 0 falls, 1.314 V | 1.793 to 1.818 V, 0 falls, 1.242 V | 1.777 to 1.813 V, 0 falls, 1.376 V | sequence bench: whole top level on transistors, ILFD extracted, 60 ns after each edge; unmet, because the rail is not back within 5 mV of its level by the run's end (signoff/pending) |
| Logic bench, no failed case | 0 failed |  |  | logic bench: cocotb on Icarus around the loop model, on tables of the extracted ILFD (no corner) |
| Reset test, no unknown output | 0 unknown |  |  | logic bench: Icarus reset test (no corner) |
| Stock flow, no negative setup slack at slow and fast with a 5% derate | 0.0279 ns |  |  | flow bench: the stock flow on ihp-sg13g2, its RC extraction of the routed logic, both Liberty corners (no corner) |
| Stock flow, no negative hold slack | 0.1076 ns |  |  | flow bench, as above |
| Stock flow, routed with no violation | 0 |  |  | flow bench, as above |

How each bench makes its figure, the faults that signoff plants in copies of the project, the record of CI runs and
each bench's cost are in `doc/verification.md`. The loop's own model is in `model/` and is described in `doc/model.md`, with the jitter estimate. The calibration logic, its registers, its tables and its bench are in `doc/calibration.md`, and the design review with its cases in `doc/design_review.rst`.

## Setting up

You need the machine's `ngspice`, Magic, Netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11,
`PYTHON_EXE` naming a Python with the klayout module (the ILFD's device cells come from the kit's PCells),
OpenROAD, Yosys and the stock flow at `FLOW_HOME`, and the `signoff` command, which is the project's sign-off. Only
a run whose last line is `SIGNOFF PASS` is signed off. While items stand on `signoff/pending` its last line is
`SIGNOFF OPEN`. Both make commands below first build a virtual environment in `.venv` from `requirements.txt`, and
signoff's benches run with it.

Run the main job, the whole transistor loop at the typical corner and its lock plot (`doc/lock_tt.png`):

```
make loop
```

Run the tests, as CI does (`.ci/run` installs the system packages and calls this):

```
make test
```

`make test` runs pytest on the measurement code, the model, the logic's tables and the bench scripts, then
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. txclk's configuration runs on all
cores but one, and the ILFD's on the last one beside it, so no more runs go at once than there are cores. signoff
submits the runs in the order of the limits' rows, so the whole-loop bench, the longest run, starts first.

The last whole CI run, of commit 321a5ef on a clean clone (8 cores, HOME empty), took 70.1 minutes (4203 s), with
371.8 minutes of summed user CPU and 1.7 minutes of system CPU, and ended SIGNOFF FAIL for txclk on the two ff_cold
stops that the final benches no longer make (doc/verification.md). On a machine with two cores the summed CPU over
two, about three hours, is about the time a whole run takes.

`make layout` draws the ILFD, `make flow` runs the logic through the stock flow, `make bench BENCH=vco CORNER=ss_hot`
runs one bench at one corner, `make logic` the logic bench, `make noise CORNER=tt` the jitter bench with its
phase-noise plot, `make pump-offset CORNER=tt` the PFD and pump's offset sweep, and `make tables` the locktime bench
at every corner, whose tables it installs in `tb/tables/` for the logic bench. Run `make tables` after any change to
a block that the tables come from: a pytest fails until they match the blocks again. `make regulator` characterises
the regulator at every corner (`doc/regulator.md`, with its rejection plot), and `make crossings` runs each block's
shortest bench at four corner crossings, one run at a time (`doc/crossings.md`). Neither is part of CI.

All of the Python packages that the project imports are served by the registry, so none was replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and txclk.sp, the top level |
| benches/ | ngspice benches of the blocks, and the scripts of the model, jitter, lock-time, cold-start, sequence, loop, settle, ten-cycle and pump runs and of the logic's tables |
| rtl/ | the calibration logic in SystemVerilog, with the generated pump-code package |
| layout/ | the ILFD's gdstk script, its device cells and the extraction's clean-up |
| flow/ | the logic's run through the stock OpenROAD flow, its constraints and report reading |
| tb/ | the logic's cocotb bench, reset test and the tables of its analog model |
| measure/ | measurement code that the benches use |
| model/ | the sampled z-domain loop model, the jitter estimate's equations and the pump-code table's generator |
| signoff/ | txclk.toml and ilfd.toml, their locked limits and the list of open items |
| tests/ | pytest cases, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review, verification record, design notes, model guide and plots |
