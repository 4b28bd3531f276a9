# Corner crossings

CI runs txclk at three corners that move process, temperature and supplies together: tt, ss_hot (slow, 125 C, low
supplies) and ff_cold (fast, -40 C, high supplies). The specification's ranges also allow the crossings, in which
they move apart: the slow process cold, the fast process hot at the low supplies, and the transistors against the
passives. These are run outside CI, on the shortest bench of each block and on the cycles bench, and their results
are kept here, failures included. Every figure below comes from the schematic (hand-written netlists with estimated
wire loads), in runs of `make crossings` on this branch.

## Crossings

| Crossing | MOS and diodes | npn13G2 | rppd and cap_cmim | Temperature | vdd | vin | coil | wire |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 C | 1.14 V | 2.375 V | 1.03 | 1.1 |
| ff_hot_low | ff | bcs | bcs | 125 C | 1.14 V | 2.375 V | 0.97 | 0.9 |
| slow_transistors_fast_passives | ss | wcs | bcs | 125 C | 1.14 V | 2.375 V | 0.97 | 0.9 |
| fast_transistors_slow_passives | ff | bcs | wcs | -40 C | 1.26 V | 2.625 V | 1.03 | 1.1 |

Both supplies sit at their low or high 5% as in CI's corners. The two passive crossings are ss_hot and ff_cold with
the passives (rppd, cap_cmim, the coil and the wire loads) taken to the other end, so that a change from those corners
comes from the passives alone. The npn13G2 goes with the MOS devices.

## Running the crossings

`signoff/crossings/txclk-crossings.toml` includes `signoff/txclk.toml` and adds the four corners, so signoff writes
each run's corner header and judges every row of the specification at the crossing. `make signoff` takes the
configurations in `signoff/` alone, so CI never runs this one. Run every bench at every crossing, one run at a time,
with:

```
make crossings
```

You can narrow it, for example `make crossings CROSSING_BENCHES="vco ilfd" CROSSINGS=ss_cold`. Each run is logged
in `build/crossings/BENCH-CROSSING.log` with its CPU time, and its decks and logs are kept in
`build/crossings/BENCH/CROSSING/`. Mismatch samples are left out. The target goes on after a failed run and fails at
the end if any run did.

The block benches run cheapest first. At ss_cold they took 2561 s of CPU together (ldo 27 s, bias 13 s, div2 298 s,
ilfd 446 s, pump 343 s, vco 681 s, pfd 753 s), where the pump bench stopped early and took 685 s in full at
ff_hot_low. The cycles bench took 2363 s at tt in an earlier run (doc/ilfd_layout.md), so a whole set of four
crossings needs about six hours of one core.

## Benches

| Block | Bench | Rows of the specification judged there |
|---|---|---|
| ldo | ldo | rail_voltage_low, rail_voltage_high, rail_phase_margin |
| bias | bias | none; its output currents, vref and ready must show a running core |
| div2, cml2cmos | div2 (three div2 stages and the converter) | none; it must divide by 8 at 4 GHz, and up to the 4.3 GHz that the ILFD trim search counts |
| pfd | pfd (the pump at code 3 as its load) | none; lv device stress against the 1.5 V that the project holds every sg13_lv device to |
| ilfd | ilfd | ilfd_low, ilfd_high |
| vco, tankcoil, outbuf | vco (the buffer and the ILFD load the tank) | range_low, range_high, band_overlap |
| cpump, lpf, vwin | pump (static match, window comparator levels, ripple on the filter) | ref_spur |
| the whole top level | cycles | lock_corners_count, lock_corners_sign, lv_rating, clock_swing |

## Results

Each row names its run as bench and crossing. A row of the specification is marked met or not met as signoff
judged it. Benches that no row judges are given with the criterion that their block must meet, and the CPU time is
that of the whole run (user and system, one core, on a machine shared with other runs).

| Crossing | Bench | Figure | Limit | Value | Met | CPU |
|---|---|---|---|---|---|---|
| ss_cold | ldo | rail voltage at 0 and 20 mA | 1.71 to 1.89 V | 1.8014 to 1.8071 V | met | 27 s |
| ss_cold | ldo | regulator phase margin at 0 and 20 mA | at least 45 deg | 63.2 and 110.4 deg | met | |
| ff_hot_low | ldo | rail voltage | 1.71 to 1.89 V | 1.7850 to 1.8243 V | met | 16 s |
| ff_hot_low | ldo | regulator phase margin | at least 45 deg | 58.0 and 105.0 deg | met | |
| slow_transistors_fast_passives | ldo | rail voltage | 1.71 to 1.89 V | 1.8168 to 1.8329 V | met | 16 s |
| slow_transistors_fast_passives | ldo | regulator phase margin | at least 45 deg | 57.1 and 106.1 deg | met | |
| fast_transistors_slow_passives | ldo | rail voltage | 1.71 to 1.89 V | 1.7831 to 1.7894 V | met | 24 s |
| fast_transistors_slow_passives | ldo | regulator phase margin | at least 45 deg | 63.2 and 109.0 deg | met | |
| ss_cold | bias | output current at 0.5 V, spread over 0.5 and 1.5 V, vref, ready | no row | 18.53 uA, 0.58%, 0.902 V, 1.14 V | works | 13 s |
| ff_hot_low | bias | as above | no row | 21.78 uA, 66.8%, 0.895 V, 1.14 V | see Failures | 13 s |
| slow_transistors_fast_passives | bias | as above | no row | 22.17 uA, 7.7%, 0.911 V, 1.14 V | see Failures | 13 s |
| fast_transistors_slow_passives | bias | as above | no row | 18.33 uA, 0.74%, 0.893 V, 1.26 V | works | 14 s |
| ss_cold | div2 | output at 4 GHz in, and the input sweep | no row | 499.96 MHz; divides at 0.5 to 5 GHz, fails at 5.5 GHz, and the run passed its 5 minutes at 0.3 GHz | no value | 298 s |
| ff_hot_low | div2 | as above | no row | 499.98 MHz; divides at 1, 2 and 4 GHz, fails at 4.3 and 0.5 GHz | not met | 232 s |
| slow_transistors_fast_passives | div2 | as above | no row | no output at 4 GHz; divides at 1 and 2 GHz, fails at 4.3 and 0.5 GHz | not met | 162 s |
| fast_transistors_slow_passives | div2 | as above | no row | 499.96 MHz; divides at 0.2 to 5 GHz, fails at 5.5 GHz | works | 275 s |
| ss_cold | pfd | lv device stress | at most 1.5 V | 1.367 V | met | 753 s |
| ss_cold | pfd | reset pulse at zero offset, lock window flag | no row | 549 ps, flagged at 400 ps either way and not at 200 ps | works | |
| ss_cold | ilfd | lowest lock frequency at the calibrated code (97, 3.988 GHz free-running) | at most 11.75 GHz | 10.767 GHz, where the search stops at 10% | met | 446 s |
| ss_cold | ilfd | highest lock frequency at the calibrated code | at least 12.25 GHz | 13.159 GHz, where the search stops at 10% | met | |
| ff_hot_low | ilfd | lowest lock frequency at the calibrated code (34, 3.996 GHz free-running) | at most 11.75 GHz | 10.788 GHz, where the search stops at 10% | met | 487 s |
| ff_hot_low | ilfd | highest lock frequency at the calibrated code | at least 12.25 GHz | 13.186 GHz, where the search stops at 10% | met | |
| slow_transistors_fast_passives | ilfd | lowest lock frequency at the calibrated code (72, 4.002 GHz free-running) | at most 11.75 GHz | 10.804 GHz, where the search stops at 10% | met | 471 s |
| slow_transistors_fast_passives | ilfd | highest lock frequency at the calibrated code | at least 12.25 GHz | 13.205 GHz, where the search stops at 10% | met | |
| ss_cold | vco | lowest frequency in the pump window | at most 11.75 GHz | 10.301 GHz | met | 681 s |
| ss_cold | vco | highest frequency in the pump window | at least 12.25 GHz | 12.399 GHz | met | |
| ss_cold | vco | band overlap | at least 25% | 37.99% | met | |
| fast_transistors_slow_passives | vco | lowest frequency in the pump window | at most 11.75 GHz | 10.340 GHz | met | 562 s |
| fast_transistors_slow_passives | vco | highest frequency in the pump window | at least 12.25 GHz | 12.462 GHz | met | |
| fast_transistors_slow_passives | vco | band overlap | at least 25% | 40.13% | met | |
| slow_transistors_fast_passives | vco | lowest frequency in the pump window | at most 11.75 GHz | 11.587 GHz | met | 507 s |
| slow_transistors_fast_passives | vco | highest frequency in the pump window | at least 12.25 GHz | 13.732 GHz | met | |
| slow_transistors_fast_passives | vco | band overlap | at least 25% | 46.29% | met | |
| ff_hot_low | vco | lowest frequency in the pump window | at most 11.75 GHz | 11.642 GHz | met | 558 s |
| ff_hot_low | vco | highest frequency in the pump window | at least 12.25 GHz | 13.767 GHz | met | |
| ff_hot_low | vco | band overlap | at least 25% | 37.75% | met | |
| every crossing | vco | buffer output swing, lv device stress, largest npn13G2 Vce | no row; 1.5 V for lv devices | 0.95 to 1.29 V peak-to-peak, 1.270 to 1.349 V, 1.303 to 1.507 V | met (lv) | |
| ss_cold | pump | reference spur | at most -42 dBc | no value | not met | 343 s |
| ff_hot_low | pump | reference spur | at most -42 dBc | -82.23 dBc | met | 685 s |
| ff_hot_low | pump | static match, window comparator trips | no row | 3.75% worst, 0.369 and 0.777 V against bias levels of 0.379 and 0.766 V | works | |

The VCO covers the output range at every crossing, with least margin at the low end where the passives are fast
(11.587 GHz at slow_transistors_fast_passives and 11.642 GHz at ff_hot_low against 11.75 GHz) and at the high end
where they are slow (12.399 GHz at ss_cold and 12.462 GHz at fast_transistors_slow_passives against 12.25 GHz). Its
largest npn13G2 collector-emitter voltage reaches 1.507 V at slow_transistors_fast_passives, which lies inside the
spread of the kit's BVceo (1.4 to 1.6 V) and above its low end. No row judges it.

## Failures

### Dividers at the hot crossings with fast passives

At slow_transistors_fast_passives the div2 chain gives no output at all with 4 GHz in, and at ff_hot_low it divides
at 4 GHz but not at 4.3 GHz, which the ILFD trim search counts. Both also fail at 0.5 GHz. The first stage's output
at 4 GHz falls to 274 and 281 mV, against 531 and 556 mV at the two crossings with slow passives. The case, with
what is known of its cause, is in doc/notes/div2-hot-fast-passives.md. It is not mended, and the cycles bench, which
would show whether the loop still counts 24 there, has not been run at these crossings.

At ss_cold the div2 bench divides from 0.5 to 5 GHz but passed its 5 minutes in the 0.3 GHz step of its sweep, so
the run gave no figures. A run that does not finish counts as failed.

### Bias outputs held above vdd, and the core at -40 C

The bias bench holds every output at 1.5 V once. At ff_hot_low that is 0.36 V above vdd at 125 C, and the spread of
the outputs there is 66.8% (7.7% at slow_transistors_fast_passives, 0.58% at ss_cold). The mean at 1.5 V falls from
21.78 to 20.14 uA, which fits one output losing about 15 uA. The bench does not print which output it is. ib_cp is
clamped to vdd by a PMOS (doc/notes/bias-start-paths.md), and in operation it sits at 0.42 to 0.46 V.

The same bench ends with an operating point at -40 C and one at 125 C. At slow_transistors_fast_passives the -40 C
point finds the core off, with ib_vco at -2.60 uA and ib_ilfd at -2.78 uA (doc/notes/bias-cold-fast-passives.md).
That point (slow transistors, fast passives, cold, low supplies) is none of the four crossings, and no start-up
transient has been run there.

### Pump bench at ss_cold

The pump bench stopped before it judged the spur. At code 0 the ripple on the filter was 117.41 uV over cycles 10 to
15 and 114.00 uV over the next five, 2.9% apart where the bench allows 2%, so it takes the ripple as not periodic yet
and gives no figure. ref_spur is therefore not measured at ss_cold, which counts as not met. The static part of the
bench ran (worst match 0.26%, window comparators at 0.379 and 0.770 V against bias levels of 0.382 and 0.773 V), and
the lock point was band 2 at 0.596 V with a running-state Kvco of 619 MHz/V.

## Not run

These runs have not been made on this branch. None of them counts as passed.

| Bench | Crossings not run |
|---|---|
| pfd | ff_hot_low, slow_transistors_fast_passives, fast_transistors_slow_passives |
| ilfd | fast_transistors_slow_passives |
| pump | slow_transistors_fast_passives, fast_transistors_slow_passives |
| cycles | every crossing |
