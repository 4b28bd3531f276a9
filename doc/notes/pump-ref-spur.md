# Reference spur

The reference spur comes from the ripple that the PFD and pump leave on vctrl at 500 MHz in lock. The pump bench
(benches/pump.py) measures that ripple on transistors and converts it with the VCO's own gain, measured in the same
run, into a sideband by narrowband FM:

    ref_spur_dbc = 20 log10(Kvco A / (2 fref))

A is the peak amplitude of the 500 MHz component of vctrl and Kvco the VCO's local gain at the lock point.

## Lock point and gain

The bench locks 12.000 GHz, the output for the 500 MHz reference, at each corner. It applies the calibration's rules
with that target: the band search with vctrl preset to vmid through the loop filter, the secant search for the lock
vctrl, and the vwin step toward the centre when the lock vctrl falls outside 0.38 to 0.77 V. Each mismatch sample
runs its own search. The VCO, coil, buffer with its 100 fF loads, ILFD and first divider run on the bias block and
the regulator, as in the calibration's oscillator deck.

The gain is the difference of two runs 20 mV apart about the lock vctrl. In each run the pump's output is held by a
source and vctrl follows through the loop filter, with every filter node preset, so that the varactor sees C3 as
in the loop. The ILFD loads the tank at the trim code that the trim search picks at the corner, so that the band
search, the running state and the lock search are exactly the runs that the model and jitter benches make for their
12.000 GHz lock point, and the bench takes them from build/runs when those benches have run first. A mismatch sample
holds trim code 64 instead, since no other bench shares its runs and the trim search would add seven ring runs. The
trim moves the gain by under 0.5% (579.7, 577.4 and 578 MHz/V at codes 0, 64 and 69 at tt, held at 0.495 and 0.515 V).

The pump code is then taken from that gain by the calibration's Icp x Kvco rule. At the three corners the gain lies
above 500 MHz/V, so the code is 0 (125 to 163 uA).

## Ripple

The pump transient contains the bias block, PFD, pump, loop filter and window comparators. The VCO, with its tail
off, and the regulator are included so that the varactors load vctrl. Reference and feedback come from identical
500 MHz sources through 50 ohm with 60 ps edges, in phase, and every filter node starts at the lock vctrl. The run
lasts 14 reference cycles at a 10 ps largest step (doc/notes/pump-bench-step.md). The first 4 cycles are left to
settle. The last 10 are judged in two halves of 5 cycles. In each the fundamental of vctrl is found by a Fourier sum
over whole cycles after the straight-line drift between its first and last cycle is taken out. The halves must agree
within 2%, or the bench fails, and A is the second. In the runs of this note they agree within 0.3%. A 60-cycle
run at tt (5 ps step) gave A within 0.2% of its final value over any 5 cycles from the second on.

Up to commit 73b9ffc the bench left 10 cycles of a 20-cycle run to settle. Its decks run on to 20 cycles (10 ps
step, schematic) show that 4 are enough. Over any 5 cycles from the fifth on, A lies within 0.7% of A over cycles 15
to 20 at the nominal lock points at tt (code 2, 120.7 uV), ss_hot (88.3 uV) and ff_cold (178.2 uV), and in mismatch
sample 1 at tt (114.7 uV). At ss_hot A beats by about 1% peak to peak even late in the run (87.7 to 88.7 uV over
5-cycle windows within cycles 10 to 20). The A that the bench now judges, over cycles 9 to 14, lies within 0.5% of A
over cycles 15 to 20 in all four runs, or 0.04 dB of spur.

A 20 ps largest step saves little. Fourteen cycles of the nominal tt deck took 1717 time points and 22.9 s of CPU
at 13 ms a point, where the bench's 10 ps transient takes 3206 points and 24 to 30 s. The 20 ps run also put A 0.5%
below a 5 ps run of the same deck, where 10 ps is 0.1% below, so the step stays at 10 ps.

## Results

Pump bench, schematic, one run at each corner. CPU is the simulator's time for the whole bench.

| Corner | Band | Lock vctrl | Kvco | icp | A at code 0 | ref_spur_dbc | net_charge_fc | worst_match_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 0.5082 V | 583.7 MHz/V | 0 | 118.1 uV | -83.23 | 0.607 | 0.43 | 229 s |
| ss_hot | 1 | 0.4913 V | 626.7 MHz/V | 0 | 79.6 uV | -86.04 | 0.553 | 1.67 | 225 s |
| ff_cold | 13 | 0.6236 V | 578.8 MHz/V | 0 | 159.7 uV | -80.68 | 1.156 | 1.39 | 224 s |

The ripple at codes 3 and 7 is 101 and 83 uV at tt, 58 and 36 uV at ss_hot, and 154 and 147 uV at ff_cold.

The spur is set by the pump's switching, not by its static mismatch. Over one cycle at tt (code 0, 5 ps step) the
output current is about -80 uA for the first 60 ps of the reset pulse, as the down current reaches the output
first, and the output takes -5.3 fC. About +10 to +15 uA during the rest of the 400 ps overlap, a spike of +59 uA
as the pulse ends, and a tail of up to 15 uA that dies away over 0.5 ns after it return the charge. The net charge
is only 0.6 fC, but the charge swings by 5 to 6 fC within the cycle. The R3 C3 pole (80 MHz) takes
about 16 dB off 500 MHz. A static mismatch of 0.4% alone would give about 0.2 fC.

## Mismatch

Pump bench at tt with 8 mismatch samples (schematic, `signoff sim signoff/txclk.toml pump --corner tt --samples 8`).
Each sample runs its own band search, lock point and pump code. Note that each deck of a sample draws its mismatch
from the sample's seed in its own device order, so the pump transient, the static deck and the VCO runs of one sample
are not one draw of the bias block that they share.

| Sample | Band | Lock vctrl | Kvco (MHz/V) | icp | A (uV) | ref_spur_dbc | net_charge_fc | worst_match_pct |
|---|---|---|---|---|---|---|---|---|
| 1 | 6 | 0.5149 V | 534.9 | 0 | 101.6 | -85.30 | 6.26 | 1.20 |
| 2 | 6 | 0.5379 V | 577.5 | 0 | 125.1 | -82.83 | 5.83 | 1.20 |
| 3 | 6 | 0.5125 V | 571.7 | 0 | 124.0 | -82.99 | 2.00 | 0.90 |
| 4 | 7 | 0.5887 V | 497.8 | 0 | 152.1 | -82.42 | 0.89 | 1.07 |
| 5 | 6 | 0.5706 V | 627.6 | 0 | 140.2 | -81.11 | 0.82 | 1.45 |
| 6 | 6 | 0.5197 V | 601.3 | 0 | 116.6 | -83.08 | 2.87 | 2.03 |
| 7 | 6 | 0.6156 V | 577.0 | 0 | 137.5 | -82.01 | 4.45 | 0.92 |
| 8 | 7 | 0.6403 V | 464.2 | 1 | 157.4 | -82.73 | 0.19 | 0.53 |

The worst sample gives -81.11 dBc. The ripple spreads by about 25% either way, while the net charge moves by several
fC. Note that a net charge of 6.3 fC a cycle, with the
slope of about 125 uA at tt (doc/notes/pfd-pump-offset.md), puts the feedback edge about 50 ps from the reference
in lock.

## Run time

The runs that signoff makes run the pump transient at the calibrated code alone, since no row judges the other
codes. Each corner runs the static currents (worst_match_pct), the trim search, the band search, the 12 ns
running-state run and the lock search in that state. A mismatch sample runs the same at trim 64, without the static
currents and the trim search. You can run the sweep at codes 0, 3 and 7 (qnet_fc_codeN, ripple_uv_codeN and
net_charge_fc) with `make pump-codes CORNER=tt`, and the figures above for codes other than the calibrated one come
from such sweeps.

The runs below are `signoff sim signoff/txclk.toml pump --corner C --samples 0 -j 1` (schematic) of the bench at the
commit named in each column, one run at a time beside other work on the machine, with build/runs empty. CPU is the
simulator's.

| Run | tt, 73b9ffc | tt, 685853b | ss_hot, 685853b | ff_cold, 685853b |
|---|---|---|---|---|
| Static currents | 6.5 s | 8.1 s | 7.3 s | 12.8 s |
| Trim search, seven ring runs | none (trim 64) | 58.9 s | 62.6 s | 57.3 s |
| Band search, four runs | 41.9 s | 41.8 s | 37.3 s | 42.0 s |
| Running state | 47.4 s | 47.2 s | 38.5 s | 44.2 s |
| Lock search, three probes | 43.4 s | 32.6 s | 40.5 s | 42.0 s |
| Pump transient | 42.6 s (4477 points) | 24.3 s (3206 points) | 23.9 s (3209 points) | 23.6 s (3201 points) |
| Whole bench | 182 s | 213 s | 210 s | 222 s |
| Runs that no other bench makes | 182 s | 32 s | 31 s | 36 s |
| Trim, band, lock vctrl | 64, 6, 0.4983 V | 47, 6, 0.4969 V | 81, 1, 0.5218 V | 13, 13, 0.6163 V |
| Kvco | 549.6 MHz/V | 544.2 MHz/V | 609.0 MHz/V | 561.2 MHz/V |
| A at code 2 | 120.69 uV | 120.76 uV | 87.84 uV | 178.21 uV |
| ref_spur_dbc | -83.57 | -83.65 | -85.43 | -80.00 |

An earlier tt run of the bench of commit 73b9ffc, with the same figures, took 388 s of CPU, so a run's CPU varies
about twofold with the load on the machine. Every calibration run of the nominal bench now comes from the same calls
that the model and jitter benches make for 12.000 GHz at the same corner, so in a whole signoff run the bench adds
only its static currents and its pump transient. A second run of the bench at tt with build/runs filled took 7 s,
and the model bench at tt, started after it, took its trim search, band search, running state and 12.000 GHz lock
search from the pump bench's runs (it was stopped after that lock point). The bench of commit 73b9ffc was not run
at ss_hot and ff_cold.

A mismatch sample runs the band search, running state, lock search and pump transient, all with its own mismatch
draw, so no other run can stand in for them. The draw moves the lock point and the gain (464 to 628 MHz/V over the 8
samples above), so a sample cannot take the nominal run's Kvco either. In a run with `--samples 2` at tt (commit
685853b, schematic), sample 1 took 160 s (46.6 s band search, 40.8 s running state, 42.2 s lock search, 30.4 s pump
transient) and sample 2 took 152 s. Sample 1 gave band 6, vctrl 0.5229 V, Kvco 559.2 MHz/V, A 114.57 uV and
ref_spur_dbc -83.87, and sample 2 band 6, 0.5255 V, 563.0 MHz/V, 104.09 uV and -84.64. Sample 1's transient run on
to 20 cycles gives A 114.68 uV over cycles 15 to 20, or -83.86 dBc as the bench of commit 73b9ffc would judge it,
since its calibration runs are unchanged. The samples now take nearly all of the bench's CPU in a signoff run, about
130 s each of calibration against 25 to 30 s of pump transient.

## Other lock points

Across the output range the local gain lies between about 500 and 640 MHz/V (doc/notes/model-lock-point-gain.md),
so a lock point other than 12.000 GHz moves the spur by under 1 dB. In lock the loop sits at the delay of zero net
charge rather than in phase, where the ripple is up to about 7% higher (doc/notes/pfd-pump-offset.md), which adds
up to about 0.6 dB. Both are small against the 39 dB of margin at the worst corner.
