# Calibration and lock

The calibration logic (rtl/) runs on the reference divided by four and sets the ILFD trim, the VCO band and the pump
current before it releases the loop, then declares lock and watches for its loss. The loop and ten-cycle benches
apply the same trim, band and pump-current rules on transistors at their corner (`benches/calibrate.py`), with the
frequencies read from short simulations instead of counts.

## Logic

The top level is `txclk_logic` (rtl/txclk_logic.sv). It makes clk_ctrl from ref with a two-bit divider, so every
register and the sequencer (rtl/txclk_cal.sv) run at about 125 MHz. rst_n is asserted at once and released on the
clock. pgood and the four vwin flags pass through two flip-flops on clk_ctrl, and the PFD's lock-window flag through
two flip-flops on ref, where its set cycles are added up in groups of four reference cycles.

fb is halved on its own falling edge and counted in the fb domain (rtl/txclk_fb_count.sv) as an 11-bit Gray code of
fb's falling edges, 2 x count + half: its upper ten bits are the Gray code of the halved count, and its lowest bit
turns on the edges where half rises, so one bit changes an edge. The code reaches clk_ctrl through two flip-flops and
is turned back into binary there. A window is a whole number of clk_ctrl cycles, and with fb at ref it counts two of
fb/2 a cycle, so its target is twice its length. The trim search and the band search count fb's own cycles, half
counts, four a cycle.

| Port | Direction | Description |
|---|---|---|
| refclk | input | ref, the 500 MHz reference (`ref` is a SystemVerilog keyword) |
| rst_n | input | asynchronous active-low reset |
| pgood | input | regulator in range and bias ready |
| fb | input | feedback from cml2cmos |
| lockwin | input | PFD lock-window flag |
| vwin_low, vwin_high | input | vctrl below 0.38 V, above 0.77 V |
| vwin_outer_low, vwin_outer_high | input | vctrl below 0.30 V, above 0.85 V (comparators not built in vwin yet) |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | register access on clk_ctrl |
| reg_rdata[7:0] | output | register read data, one clk_ctrl cycle after the address |
| clk_ctrl | output | ref / 4 |
| lock | output | lock indicator |
| band[3:0], trim[6:0], icp[2:0], vco_en, preset | output | control nets to the analog blocks (trim[6:5] are the coarse bits) |

## Sequence

| Step | What happens | Windows and waits |
|---|---|---|
| Wait for pgood | Nothing runs until the synchronised pgood is high, so a late vin only delays the sequence. The flags of the last attempt move to the cause register. | none |
| Coarse trim | vco_en low, so the ring free-runs. Codes 32, 64 and 96 (fine code 0) are counted from the slow end, and the search stops at the first one that counts at or above target. | 104 ns each, target 52 fb edges |
| Fine trim | Successive approximation over the five fine bits, in half counts. A trial is kept only when it counts at or below target, and a kept trial that counts exactly target ends the search. | 400 ns each, target 200 half counts |
| Closing comparison | The nearer of the last code and the next one up. A code that the search has counted already is not counted again. Two codes equally far from target are both counted once more, and the sums decide. | 400 ns if not counted yet, two more on a tie |
| Band search | vco_en high, vctrl preset. Successive approximation over the four band bits. A probe that may have counted the free-running ring gets a lock test at a second code, and a probe whose lock test reads unlocked walks the trim down and up. | 200 ns each, target 100 fb edges, or 80 ns for a probe far from target |
| Pump current | icp from the band by a fixed table. | none |
| Release and band step | The nearer of the last two bands is released. After 0.61 us vwin is read, and the band is stepped toward the inner window at most twice. | 0.61 us after each change |
| Lock | lock is set once the lock-window flag has stayed quiet for 256 reference cycles, counted from the release. | 0.5 us or more |

A band code one higher runs slower, so a probe that counts above target keeps its bit, and vctrl above 0.77 V steps
the band down.

### Trim search

The coarse bits are searched from the slow end, so the ring never runs past the first coarse code above target, and
within a coarse step the fine range overlaps the next coarse code by about 2%, one edge (1.9%) of the coarse window. A
coarse code that counts at target or one above is therefore not taken, and its target stays in reach from the code
below. The coarse windows count fb's own edges for 13 clk_ctrl cycles, which resolves the same 2% as the former 200 ns
count of fb/2, and the count of the code below target is scaled to half counts of a 400 ns window (x 200 / 52, within
a half count) for the fine search.

A fine trial that lies further above the last code below target than its deficit in half counts allows is cleared
without a window. The rule assumes a fine step of at least 0.5% (half a count), and allows two counts more while that
code is known only from a coarse window. This keeps the ring close to its target, where the dividers count correctly at every
corner. A trial that counts less than the code below it has overrun the dividers, which then drop cycles, so it is
taken as above target.

The fine windows last 400 ns and count half counts, so they resolve 0.5%, about half of the drawn ILFD's fine step of
0.7 to 1.1% a code (tables of make tables, doc/notes/logic-trim-half-counts.md). The drawn ILFD's lock range reaches
at least 7.51% beyond 11.75 and 12.25 GHz at its calibrated code (ilfd bench of signoff/ilfd.toml on the extracted
layout, CI run of 186013e), so a trim within 1.5% of eight times the reference leaves about 6% of it.

The fine trim DAC settles with 44 to 81 ns into the drawn ILFD, whose varactors and wells put about 1.6 pF on vfine
beside the DAC's own 0.25 pF (hand-run steps at tt, ss_hot and ff_cold into the extraction,
doc/notes/logic-trim-half-counts.md), and the logic takes the slowest, 81 ns at ss_hot. Before every window the logic waits until the DAC's error, averaged over the
400 ns window that follows, is a quarter code or less, t = 81 ns x ln(4 x 0.201 x step), rounded up to whole clk_ctrl
cycles and at least 8. A quarter code is about half a half count, the search's resolution.

| Fine step (codes) | 0 (coarse or band change) | 1, 2 | 3 | 4 | 5 | 8 | 16 | 31 |
|---|---|---|---|---|---|---|---|---|
| Wait (clk_ctrl cycles) | 8 | 8 | 9 | 12 | 15 | 19 | 26 | 33 |

A search that ends on code 0 or 127 more than one count (two half counts) from target is a calibration failure (flag
trim_end).

### Band search and lock test

Each probe counts the VCO through the ILFD at the trim that the previous probe left, whose free-running count the
trim search has measured. A ring that the VCO pulls without locking counts between its own count and the VCO's, so a
count outside target and the ring's count (by more than one) lies on the VCO's side of target and decides the bit at
once. A count between them is either a locked VCO near target or the ring. It gets a lock test unless the trim is at its
calibrated code and a lock test has already found a band locked so near that this probe's VCO must lie within the
plan's 4.5% lock range: the locked band's distance from target plus 1.5% for each band between them, where the tables
put neighbouring bands 0.9 to 1.3% apart. The logic bench's model pulls no ring, so an unlocked ILFD there counts the
free-running ring.

Every band window counts fb's own edges for 200 ns (25 clk_ctrl cycles), four a cycle, which gives the same counts
as the former 400 ns windows of fb/2 at the same 1% resolution, enough to tell neighbouring bands apart. A probe's
window ends after 80 ns when 2.5 times its edges lie four counts or more outside target and the ring's count. That
estimate differs from the whole window's count by less than 3.5, so the decision is the one the whole window would give.
The first probes, which lie furthest from target, mostly end there. After a trim change a band window waits 7
clk_ctrl cycles more than the trim search, because the DAC's error averaged over 200 ns is 1.84 times that over 400 ns.

The lock test counts a second code. From the calibrated trim, that is the nearest code that the trim search counted
4 to 12 counts from target on the side of the probe's count, so that a locked VCO stays within a narrow lock range and
a free-running ring moves by at least three counts. When the search counted no such code, it is the code that the
ring's slope puts four counts away on the side of the probe's count, or lock_step fine codes toward the middle of the
fine range when the search gave no slope. From any other code, the second code is the calibrated trim. Counts within one of
each other mean lock, and the decision uses their sum, which halves the quantisation. No code of a lock test crosses a
coarse boundary, where the fine range overlaps the next coarse step.

The second window of a lock test starts 64 ns after the trim changes, without waiting for the DAC. A locked VCO counts
the same at any trim within the lock range, and the DAC's error averaged over the 200 ns window is then 17% of its
step, so a free-running ring at the nearest second code (four counts away) still moves by 3.3 counts. The next probe
counts more than 300 ns later, when the error of any step averaged over its window is 0.2 codes or less.

When a lock test reads unlocked, the band search walks the trim. It counts the calibrated trim once settled, then up
to four codes down in equal steps, and then up to four codes up, each compared with the code before it. Two
neighbouring codes that count within one of each other hold the VCO, and their sum gives its direction. If no pair
locks on either side, the band search fails (flag band). The step is the number of fine codes that moves the ring by
three counts at the slope that the trim search measured: between the calibrated trim and whichever counted code lies
furthest from it, the coarse code below target or the first fine trial above it. When the search gave no usable slope
(less than two codes or three counts), the step is side_step. No code of the walk leaves the calibrated code's coarse
step.

The walk is sized for the plan's narrowest lock range, 4.5%. Two neighbouring codes both hold a VCO that lies within
the lock range of each, so the pairs of a walk in steps of 4.3% or less leave no gap, and the first pair starts from
the calibrated trim, which the probe itself covers. A step of three counts stays under 4.3% with the slope 30% off and
still moves a free-running ring by more than two counts, which a lock test cannot read as locked. Rounding up to whole
codes can make a step larger: in first_probe_narrow the walk moves by five codes, 4.8% and then 4.1%, and two steps
reach 8.6%, the limit for a 4.5% range. Four codes a side
reach about 12% from target, so the walk finds a VCO up to about 13% from target with a 4.5% range. The drawn ILFD's
range is at least 7.5% beyond the band edges, where the first probe or its lock test already reads locked in every
lock-time run.

The search ends on the slowest band that counts above target. The next band, when the search counted it below
target, is released instead if it lies nearer target or as near. A tie goes to the band below target because the VCO
tunes faster above vmid than below it (in every band the tables give 7 to 11% more tuning from 0.575 to 0.85 V than
from 0.30 to 0.575 V at tt and ss_hot, and 43 to 48% more at ff_cold), so its lock point lies nearer vmid. A single count carries a whole count of
quantisation, twice that of a lock test's sum, so when the last probe's single count lies within one of target and its
distance is within one count of the other band's, the probe is counted once more at the same code and the sum decides.
When no probe counts above target, band 0 has not been counted, and the next band is taken if it counts within half a
count of target. The inner window (0.38 to 0.77 V) holds about
0.8 to 1.0% of the VCO on either side of vmid, so the nearer band seldom needs a step after the release.

### Pump current

icp follows the band through one table, which `model/pump_table.py` writes into a SystemVerilog package for the
logic (`rtl/icp_table_pkg.sv`, function `icp_for_band`) and a CSV file for the benches and the model
(`model/pump_table.csv`). Neither file is edited by hand. To change a code, edit `ICP_BY_BAND` in the generator and
run `python3 -m model.pump_table`; `python3 -m model.pump_table --check` fails when the committed files differ from
it, and a test compares the package, as Icarus evaluates it, with the benches' code in every band.

| Band | 0 to 15 |
|---|---|
| icp | 2 |

| icp | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Pump current at tt (uA) | 80 | 100 | 120 | 140 | 160 | 180 | 200 | 220 |

Every band takes the same code. A band serves 11.75 to 12.25 GHz only at some corners (bands 4 to 8 at tt, 0 to 3 at
ss_hot, 11 to 15 at ff_cold), and within that range the VCO's gain at the lock point depends on where the varactor
sits in vctrl, not on the band. A table graded by band instead follows the corners, since it gives the ff_cold
bands the largest current where the pump is already strongest. The code can be overridden through the icp register.

The model bench applies the table's code at the lock points that calibration picks for 11.75, 12.0 and 12.25 GHz,
with Icp measured at the lock vctrl and Kvco in the oscillators' running state (model bench in the CI run of 186013e,
schematic with the ILFD extracted, model with parameters from those transistor runs at the corner):

| Corner | Target (GHz) | Band | Lock vctrl (V) | Kvco (MHz/V) | icp | Icp (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.75 | 8 | 0.498 | 546 | 2 | 120.8 | 3.673 | 69.73 |
| tt | 12.00 | 6 | 0.495 | 567 | 2 | 120.7 | 3.832 | 69.27 |
| tt | 12.25 | 5 | 0.684 | 533 | 2 | 123.7 | 3.671 | 69.74 |
| ss_hot | 11.75 | 3 | 0.549 | 660 | 2 | 107.5 | 4.601 | 63.91 |
| ss_hot | 12.00 | 1 | 0.473 | 491 | 2 | 106.3 | 3.297 | 68.61 |
| ss_hot | 12.25 | 0 | 0.610 | 653 | 2 | 108.1 | 4.573 | 64.01 |
| ff_cold | 11.75 | 15 | 0.584 | 563 | 2 | 140.0 | 3.829 | 71.44 |
| ff_cold | 12.00 | 13 | 0.650 | 540 | 2 | 141.5 | 3.692 | 71.75 |
| ff_cold | 12.25 | 10 | 0.483 | 486 | 2 | 136.5 | 3.135 | 73.01 |

The bandwidth row (2.8 to 5.2 MHz) keeps at least 11% to either limit, and the phase margin stays at least
8.9 degrees above 55. Kvco is the slope between the lock search's last two probes, which lie within 25 mV of the lock
vctrl. Icp x Kvco at the three lock points of a corner spans 3.8% at tt, 35.9% at ss_hot and 18.8% at ff_cold, against
the plan's 10% (pending row logic-pump-table). At ss_hot the 12.0 GHz lock point sits at 0.473 V in band 1, where the
VCO's gain is lowest. The model bench took 202, 183 and 222 s of simulator CPU at tt, ss_hot and ff_cold, most of its
runs shared with the other loop benches of that CI run.

### Band step after release

The inner window (0.38 to 0.77 V) only chooses a band. After the release and after each step the logic waits 0.61 us
(76 clk_ctrl cycles) and reads vwin again. In the logic bench's loop model, with every band within 3% of each target
at every corner released from vmid, no vwin flag changes later than 0.49 us after the release, except where the lock
point lies within 10 mV of a threshold (0.766 V at 11.75 and 12.0 GHz at tt, last change 1.41 and 1.33 us), where
either reading is a valid band. The wait allows the pump's 97% of Icp in the first cycles after a step
(doc/notes/settle-dump-amplifier.md) and adds the comparators' 100 ns. A loop whose lock window
stays quiet for 256 reference cycles with vctrl inside the inner window locks without waiting for the read. If a step sends vctrl out of the inner window on the other side, neither neighbour is inside,
and the band before the step is kept. After two steps, at an end band or when a band is kept, the band stands if
vctrl lies inside the outer thresholds (0.30 and 0.85 V); otherwise it is an end-band failure (flag end_band).

### Lock and loss of lock

Lock needs 64 clk_ctrl cycles in a row whose four reference cycles carry no lock-window flag, counted from the
release or the last band step. If it does not come within 4 us of the vwin read the attempt fails. In lock any of these is a loss of lock (flag lost):

- an outer vwin flag held for 50 clk_ctrl cycles (400 ns),
- the lock-window flag set in more than 8 of the last 16 reference cycles,
- a 400 ns count more than one from 100.

### Restarts and flags

Every failure except a missing fb restarts the sequence from the trim search. The logic lowers vco_en, presets vctrl
and waits for pgood. After three restarts the next failure sets the fail flag and stops the sequence with vco_en low.
This stop is left only on reset or a restart through the control register, so a failure that repeats at every attempt
ends there.

A fall of the synchronised pgood is a failure in every state except waiting for pgood and stopped, and it sets the
flag rail. The VCO's tail can pull vdd18 down when vco_en rises, and without the count the chip
would calibrate again and again with no flag. Any dip longer than one clk_ctrl cycle (8 ns) is sampled by the
synchroniser, so every such dip counts.

A window that counts under half its target means no fb: the sequence stops with vco_en low and sets no_fb. The slower
coarse codes can count near half their target at ss_hot, so a coarse window is judged only at the fastest coarse
code. A pgood fall leaves this stop without counting a restart, and the sequence waits for pgood again. With vdd
first, pgood can read high before the 1.8 V rail is up, and the trim search then ends in no_fb before pgood falls.

The flags and the cause register tell you why the last attempt ended:

- no_fb, trim_end, band, end_band, lost and rail are set when an attempt ends that way, and they stay set while the
  logic waits for pgood or stops.
- When pgood starts the next attempt, these flags are copied into the cause register and cleared. During an attempt,
  cause gives the way the one before it ended, and restarts gives how many have ended.
- Lock clears the cause register, so a locked chip reads lock alone in flags and nothing in cause.
- fail stays set until reset or a restart request. A restart request clears every flag, the cause and the restart
  count.

After the last allowed failure, flags give that attempt's failure next to fail, and cause gives the failure of the
attempt before it.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | state | read | [4:0] sequencer state (table below) |
| 1 | flags | read | [0] lock, [1] no_fb, [2] trim_end, [3] band, [4] end_band, [5] lost, [6] fail, [7] rail |
| 2 | band | read, write | read: band applied; write: override value |
| 3 | trim | read, write | read: trim applied; write: override value |
| 4 | icp | read, write | read: icp applied; write: override value |
| 5 | control | read, write | [0] band override, [1] trim override, [2] icp override; writing [7] restarts the sequence and clears the flags, the cause and restarts |
| 6 | count_low | read | last count [7:0] (last window, or the last 400 ns lock-monitor count) |
| 7 | count_high | read | last count [9:8] |
| 8 | restarts | read | [1:0] restarts so far |
| 9 | lock_step | read, write | [6:0] fine codes to the lock test's second code when the trim search counted no code 4 to 12 counts from target and gave no slope, 8 after reset |
| 10 | side_step | read, write | [6:0] fine codes a step of the side walk when the trim search gave no slope, 5 after reset |
| 11 | cause | read | bits [1] to [5] and [7] of flags as the last attempt ended, loaded when the next attempt starts, cleared at lock |

| State | 0 | 1 | 2 | 3 | 4, 5 | 6, 7 | 8 to 10 | 11, 12 | 13 | 14 | 15 | 16 | 17 | 18 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Meaning | wait for pgood | settle | window | coarse | fine | closing | band probe | side probe | release | vwin | keep band | lock wait | locked | stopped |

## Verification

The logic bench (`make logic`, or the bench logic in signoff/txclk.toml) runs the cocotb cases in tb/ on Icarus
around a model of the analog part, then the reset test. The model takes the ring's free-running frequency at every
trim code, each band's frequency at 0.30, 0.575 and 0.85 V and the ILFD's lock range from the tables below. The ILFD
is locked when the VCO lies within the lock range of three times the ring. The DAC settles with 81 ns, the time
constant that the logic's waits take for the drawn ILFD. The loop runs a reference cycle at a time on the filter's equations from the loop model
(model/loop.py), with the pump current from icp and a PFD that slips a cycle rather than hold more than a period of
error.

pgood stays high from its rise unless a case sets a schedule (Options in tb/analog.py). The schedule holds intervals
of low pgood that start at each rising or falling vco_en edge, which stand for the regulator's answer to the VCO's
tail current, and intervals that start at the first lock. A case can also raise pgood for a while before the supply
is up, with no fb, as in a vdd-first start. While pgood is low the model gives no fb and holds the filter at vmid.

### Tables of the analog model

benches/tables.py makes the tables at a corner from short runs of the oscillator deck of benches/calibrate.py (bias
block, regulator, VCO with its coil and buffer, first divider and loop filter on the schematic, the ILFD as its
extraction from the drawn layout), and tb/tables.py fits and writes them. Only what the logic's searches reach for
11.75, 12.0 and 12.25 GHz is run:

| Quantity | Run | Fitted |
|---|---|---|
| Ring, trim codes 0 to 127 | 5 ns runs with the VCO off at codes 0, 32, 64, 96 and 127, at the middle of the coarse step that holds 4.0 GHz, and at the code nearest each target's ring (3.917, 4.0 and 4.083 GHz) by the fit, repeated until the fit asks for no new code | every other code, from a five-term fit of the period (constant, each coarse bit, the fine code to second order), held to the run codes by its ratio to them, interpolated between the run codes of each coarse step |
| VCO at vmid | 2.5 ns runs with the filter preset to vmid, in every band that the band search can probe for a target, followed both ways where a band lies from 0.7% below to 1.2% above the target (two 400 ns counts against 200) | the other bands |
| VCO at 0.30 and 0.85 V | 2.5 ns runs with the pump's side of the filter held, in every band in which the logic can release the loop (the search's end bands and the vwin rule's steps from them, followed both ways within 10 mV of a threshold), on each side of vmid that vctrl crosses, and both sides of one end band for 12.0 GHz | the other points, from a seven-term fit of 1/f^2 (constant, each band bit, the varactor at 0.30 and at 0.85 V, which is the same device in every band) |
| ILFD lock range | not run | 0.90 to 1.10 of three times the ring, where the ilfd bench's search stops at every corner |

Each VCO run is made with the trim at the code nearest 4.0 GHz. Between the three points of a band the model takes a
quadratic, beyond 0.30 and 0.85 V a straight line, and between two trim codes, while the fine DAC settles, a straight
line. Every table lists in its header what was run and the fits' residuals, and in its `measured` column the run
value of each run code or point.

The locktime bench makes its own tables at its corner and runs the logic on them (below). The logic bench reads the
committed tables in tb/tables/, which are those of the locktime bench at each corner. You regenerate them after any
change to the blocks with

```
make tables
```

which runs the locktime bench at tt, ss_hot and ff_cold on three cores (8 to 12 minutes of CPU each) and copies each
corner's tables into tb/tables/. Each table carries the sha256 digest of the block files that its runs simulate
(blocks/bias.sp, div2.sp, ilfd.sp, ldo.sp, lpf.sp, outbuf.sp, tankcoil.sp and vco.sp) and of the files that make the
ILFD's extraction (layout/devices.py, layout/ilfd.py, layout/merge.py and signoff/ilfd.toml), and
tests/test_logic_tables.py fails when those files differ from it. The committed tables were made by `make tables`
on the blocks as committed with this page (three corners on three cores, about 11 minutes of wall time).

### Cases

The cases and their lock times, from pgood to lock, are those of the logic bench run on the RTL and tables committed
with this page (`python3 tb/bench.py`, model around the logic, tables from the schematic with the drawn ILFD's
extraction). The bench took 29 s of CPU:

| Case | Tables | What it sets | Result | Lock time (us) |
|---|---|---|---|---|
| normal_tt | tt | normal calibration at tt | pass | 8.336 |
| normal_ss_hot | ss_hot | normal calibration at ss_hot | pass | 6.975 |
| normal_ff_cold | ff_cold | normal calibration at ff_cold | pass | 8.360 |
| vin_late | tt | pgood 100 us after reset (M1) | pass | 8.336 |
| fb_absent | tt | no fb at all (M1) | pass | none |
| trim_top | ss_hot | ss_hot ring 11% slow, 510.4 MHz: target at code 127 (M4) | pass | 5.113 |
| trim_bottom | ff_cold | ff_cold ring 5% fast, 489.6 MHz: target at code 0 (M4) | pass | 6.098 |
| trim_beyond_top | ss_hot | code 127 still 3% slow, a calibration failure (M4) | pass | none |
| in_phase | tt | half-count trim and fb edges on ref edges in lock (M5) | pass | 7.544 |
| between_bands | tt | target midway between bands 6 and 7 (B1) | pass | 6.328 |
| target_078 | tt | target at 0.78 V in one band and below 0.38 V in the next (S1) | pass | 9.841 |
| drift_in_lock | tt | vctrl drifts past 0.77 V in lock (S1) | pass | 8.336 |
| first_probe_unlocked | ss_hot | first band probe outside an 8% lock range at ss_hot, 510.4 MHz (S3) | pass | 5.622 |
| first_probe_narrow | ss_hot | first band probe outside the plan's 4.5% lock range at ss_hot, 510.4 MHz (S3) | pass | 6.037 |
| dividers_ff_cold | ff_cold | dividers drop cycles above 6.0 GHz at ff_cold (L6) | pass | 8.360 |
| dividers_ss_hot | ss_hot | dividers drop cycles above 4.3 GHz at ss_hot, 510.4 MHz (L6) | pass | 3.866 |
| slipping | tt | VCO stops 50 MHz short of target, the loop slips (M2) | pass | none |
| out_of_reach | ss_hot | 12.72 GHz above every band at ss_hot (M2) | pass | none |
| rail_at_every_start | tt | pgood low from 1 to 3 us after every vco_en rise, the VCO tail's dip on the rail (T1) | pass: fail and rail after 3 restarts | none |
| vdd_first | tt | vdd first: a false pgood from 0.5 to 1.8 us after reset with no fb, the supply up at 5 us | pass: no_fb before the supply, lock alone at lock | 9.272 |
| rail_in_lock | tt | pgood low from 2 to 5 us after lock, then a restart to lock (T1) | pass: rail while down, lock again after 1 restart | 8.336 |

Every locked case must end with the ring within 0.75% of eight times the reference and hold lock for 2 us or more;
every one does, the worst at 0.49% (target_078). A failing case must set the fail flag (or no_fb) without ever
asserting lock. The three cases of a falling pgood also read the registers:

| Case | Must read |
|---|---|
| rail_at_every_start | fail and rail in flags, cause rail and exactly 3 restarts, and the stopped state with vco_en low for 4 us after fail, while pgood comes back |
| vdd_first | no_fb in flags before the supply is up, then lock alone in flags, nothing in cause and no restart |
| rail_in_lock | rail in flags while pgood is low and in cause until the second lock, then lock alone in flags, nothing in cause and 1 restart |

The highest ring frequency that the trim search visits is 4.292 GHz at ff_cold (divider limit
6.0 GHz) and 4.147 GHz in dividers_ss_hot, with the 510.4 MHz reference (limit 4.3 GHz): the drawn ILFD's ring runs
the coarse code 96 at 3.555 GHz at ss_hot, against 4.351 GHz on the schematic (doc/notes/logic-divider-limit-ss-hot.md). first_probe_narrow locks through the
side walk, whose steps follow the ring's measured slope (doc/notes/logic-lock-test-step.md), and tb/misses.txt lists
no case.

The reset test drives every input with X, and then with values from a fixed seed, during and after reset, and counts
the outputs that hold an X or a Z (unknown_outputs = 0). It first checks that it sees the unknown outputs before any
reset.

### Lock time

`tb/locktime.py` gives `lock_results(corner, tables, pgood_response)`, which calibrates at 11.75, 12.0 and
12.25 GHz on a corner's tables and returns each target's result with its lock time from pgood (none when it did not
lock) and its restarts. pgood_response names a JSON file of the regulator's answer to vco_en, in seconds after each
edge:

```
{"rise": [[start_s, stop_s], ...], "fall": [[start_s, stop_s], ...]}
```

pgood is low within each interval, and stays high when the lists are empty or no file is given. The run reads the file
through the variable LOGIC_PGOOD_RESPONSE, and a missing or malformed file stops it with an error. Every pgood fall in
an attempt is a failure, so a response with any low interval after a vco_en rise ends every target in fail after
three restarts (hand-run lock_results at tt on tb/tables, pgood low from 1 to 3 us after each rise).
`lock_time_us(corner, tables)` gives the worst lock time of the three with pgood high, and fails when a target does
not lock.

The locktime bench (`signoff sim signoff/txclk.toml locktime --corner tt`, benches/loop.py and benches/rail.py)
makes that response and the cold start from transistor runs at its corner, makes its own tables as described above,
and runs the logic on them:

1. The regulator bench's load runs (doc/regulator.md) give the oscillators' vdd18 current with vco_en low and
   running, the time of the tail's first rise, and their operating-point current against a held vdd18 with vco_en low
   and high. vdd18 is held at the regulator's output for 13.6 mA.
2. One run holds the bias block and the regulator on transistors, with the regulator bench's rail-set load on vdd18,
   a behavioural current that follows the rail as the oscillators' operating-point current does, scaled to the
   measured currents. vin rises from 0 in 100 ns with vdd present and vco_en low. The time to pgood is the last rise
   of pgood or ready before 24 us. The load steps to its running current at 24 us and back at 39 us, each in the
   tail's first-rise time, and each edge is judged for 15 us.
3. The intervals in which pgood or ready is low after each edge are written to pgood_response.json in the bench's
   folder. The logic runs with that response, and lock_time_us is the time to pgood plus the logic's worst time from
   pgood to lock over the three targets.

A target that does not lock fails the bench, and so does a rail that moves by more than 2 mV in the microsecond
before vco_en rises, or a pgood that is still low at the end of an edge's window. Each edge's response is taken
alone from a settled rail. The logic raises vco_en a few microseconds after pgood, when the rail can still be
settling, and a vco_en fall that comes within a rise's window meets a rail that has not recovered.

| Corner | Load, vco_en low and running (mA) | Cold start to pgood (us) | pgood low after the rise (us) | pgood low after the fall (us) | pgood to lock at 11.75, 12.0 and 12.25 GHz (us) | lock_time_us | CPU of the rail runs, of the bench (s) |
|---|---|---|---|---|---|---|---|
| tt | 9.207, 13.730 | 11.532 | 0.959 to 5.315 | 0.961 to 4.359 | none | none | 64, 507 |
| ss_hot | 8.581, 12.124 | 15.261 | 1.611 to 6.725 | 1.621 to 5.627 | none | none | 58, 348 |
| ff_cold | 9.948, 15.488 | 8.995 | 0.595 to 4.372 | 0.598 to 3.504 | none | none | 138, 800 |
| tt, steered | 13.494, 13.725 | 12.291 | never | never | 6.401, 6.904, 8.184 | 20.476 | 79, 498 |
| ss_hot, steered | 12.369, 12.184 | 16.128 | never | never | 6.426, 7.344, 5.708 | 23.472 | 75, 351 |
| ff_cold, steered | 14.775, 15.427 | 9.639 | never | never | 3.851, 6.767, 7.228 | 16.867 | 120, 751 |

Every row comes from one hand-started locktime bench at its corner (`signoff sim`, schematic with the drawn ILFD's
extraction, lock from the model around the logic). The first three ran with the VCO's tail itself switched by vco_en,
and the tt run among them had the regulator's good_n capacitor returned to vss, the others to vdd, which are both held
from the start. The rows marked steered ran with the tail steered at its drain into a dump path from vdd18 while
vco_en is low (doc/notes/vco-tail-steering.md). The CPU figures are user time on a shared host, of the added load,
rail and edge runs and of the whole `signoff sim`.

With the tail switched, every target restarts three times and ends with the fail and rail flags (0xc0) at every
corner, so the bench fails and gives no lock_time_us. The cause is the rail's collapse at each vco_en edge
(doc/notes/ldo-tail-step.md). With the tail steered, the load moves by -0.19 to +0.65 mA at vco_en, the rail by at
most 49 mV (ff_cold), and pgood stays high at either edge. Every target then locks without a restart, but lock time
is 20.476 us at tt and 23.472 us at ss_hot, over the 20 us limit, and the cold start takes 12.291 and 16.128 us of
it.

The cold start into the rail-set load reaches pgood 3.3 to 4.1 us later at tt than the 8.231 us of the former
13.6 mA current sink, whose current does not fall with the rail. With the tail switched and vco_en low at tt, the
rail-set load draws 0.23 mA at 1.0 V and 9.21 mA at the 1.798 V rail. A hand-run at tt of the first tt run's
cold-start deck with the 13.6 mA sink in place of that load reached pgood at 8.23 us, so the difference lies in the
load alone (pending row regulator-startup).

The regulator's start-up boost (doc/notes/ldo-fast-start.md) and the shorter calibration of the logic then brought
lock time under the limit. In the CI run of 321a5ef (schematic, ILFD extracted, tail steered) the locktime bench gives,
against the plan's budget:

| Step | Plan (us) | tt (us) | ss_hot (us) | ff_cold (us) |
|---|---|---|---|---|
| pgood after a cold start | 2.0 | 6.454 | 8.949 | 4.815 |
| calibration and lock from pgood, worst of the three targets | 13.9 | 6.912 | 7.344 | 7.228 |
| lock_time | 15.9 | 13.366 | 16.293 | 12.043 |

pgood stays high at both vco_en edges at every corner and no target restarts. The regulator's start takes more than
the plan gives it and the logic less, and the total misses the plan's 15.9 us only at ss_hot (pending row
regulator-startup).

Before this bench took the rail's response, lock time came from a cold start into the 13.6 mA sink and the logic with
pgood held high (18.135, 18.768 and 14.676 us at tt, ss_hot and ff_cold). In those runs codes 76 and 77 lay equally
far from target at 12.0 GHz at tt by their first counts, so the closing comparison counted both once more
(doc/notes/logic-trim-half-counts.md).

## Codes picked on transistors

These codes were picked by `benches/calibrate.py` in the cycles bench at each corner (CI run of commit 186013e,
schematic with the ILFD extracted). The calibrated vctrl and the search's Kvco come from 2.5 ns runs of the oscillator
deck with the pump's side of the filter held. The lock point and its Kvco come from two 2.5 ns runs preset from the
oscillators' running state, with the pump's output and vdd18 held, each frequency read once the ILFD has locked, and
the filter is preset to it.

| Corner | Trim | Ring at trim (GHz) | Band | Calibrated vctrl (V) | Kvco of the search's runs (MHz/V) | icp | Lock point (V) | Kvco in the running state (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 76 | 3.986 | 6 | 0.4997 | 574 | 2 | 0.4965 | 603 |
| ss_hot | 110 | 4.003 | 1 | 0.4789 | 566 | 2 | 0.4750 | 578 |
| ff_cold | 43 | 3.996 | 13 | 0.6536 | 557 | 2 | 0.6523 | 563 |

Before commit eba3b26 the lock point's Kvco came from a gain read 9 to 14 ns after a step of vctrl, which reads
about 15% low while the varactors' gate node relaxes (doc/notes/kvco-running-state.md).
