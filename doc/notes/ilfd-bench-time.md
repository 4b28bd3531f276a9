# ILFD bench run time

The ilfd bench runs at tt, ss_hot and ff_cold and at four mismatch samples at tt, so it is run seven times in every CI run. It took 198 to 225 s of CPU a corner when run alone (more beside the other benches in CI). About half of that went into the 7 ns free runs of the trim search and half into the five injected runs of the lock search. Only lock_low_ghz and lock_high_ghz are judged by txclk's rows, and lock_margin_pct, which is made from them, by the row of the drawn ILFD. The trim range and the calibrated code are not judged themselves, but they set the injected frequencies, so their free runs keep their accuracy.

## Free runs

Each free run measures six ring cycles from the first rising crossing after 2.5 ns, so it must last 2.5 ns plus seven periods of its code, and the 7 ns runs went on long after the measure. Code 0 is the slowest code and runs first, still for 7 ns. Every later free run stops at 2.5 ns plus eight periods of the fastest lower code already run, which is 4.5 to 5.2 ns for the codes of the search at tt. The ring speeds up with the code within a band, and a band starts at most 8% below the top of the band under it (3.8% at tt, 8.0% at ff_cold in the ring tables of the logic bench), so the eighth period leaves room for that. A code that is slower still fails its measure and voids the run. The frequencies are the same as from the 7 ns runs to every printed digit. The current (ivdd18_ma) and the swing (out_swing_mv) are now taken over the same six cycles instead of from 2.5 to 7 ns.

A shorter settle was measured and not taken. The tt run below measured each code of the search over six cycles from several start times in one 8.5 ns run. From 1.5 ns the frequency moves by up to 0.13% (code 127) and 0.09% (the other codes) against the 2.5 ns start, and it moves away from the value after 5 ns, which is 0.22 to 0.32% lower than the 2.5 ns value. The free-running ring therefore still slows after 2.5 ns, and a shorter settle would measure it less accurately.

| ilfd bench, tt, schematic, free runs of 8.5 ns with the added measures | Code | f from 2.5 ns (GHz) | From 1.0 ns (%) | From 1.5 ns (%) | From 2.0 ns (%) | From 5.0 ns (%) |
|---|---|---|---|---|---|---|
| | 0 | 2.93877 | -0.044 | +0.000 | +0.015 | -0.241 |
| | 127 | 7.97268 | +0.146 | +0.129 | +0.070 | -0.320 |
| | 64 | 4.28881 | +0.058 | +0.086 | +0.049 | -0.266 |
| | 32 | 3.50212 | -0.038 | +0.034 | +0.035 | -0.251 |
| | 48 | 4.04250 | -0.054 | +0.012 | +0.021 | -0.219 |
| | 40 | 3.74603 | -0.025 | +0.022 | +0.022 | -0.249 |
| | 44 | 3.88692 | -0.011 | +0.037 | +0.032 | -0.230 |
| | 46 | 3.97131 | -0.031 | +0.026 | +0.027 | -0.237 |
| | 47 | 4.00865 | -0.044 | +0.018 | +0.024 | -0.227 |

## Lock search

The search now probes each side at its limit first (10% with locksteps = 2). Because the lock range is one interval about three times the ring's own frequency, a limit that locks covers the steps inside it, and that side is done. A limit that does not lock sends the side through the former search: the centre (unless it has run), the 5% steps and two bisections, with the limit's own result reused where the steps reach it. The lock edges it prints are then the same as from the former search. A centre that does not lock still gives both edges at three times the calibrated frequency and prints "ilfd: no lock at the centre". When both limits lock, the bench runs two injected runs instead of five, and lv_stress_v is the largest of those two.

## Results

The runs are `signoff sim signoff/txclk.toml ilfd --samples 0 -j 1` on the schematic, one at a time on a machine shared with other runs, before (commit 73b9ffc) and after the change (the commit that adds this note). Both limits locked at every corner, before and after, and the code, the trim range, the lock edges and lv_stress_v are the same to every printed digit.

| Corner | CPU before (s) | CPU after (s) | Code | lock_low_ghz | lock_high_ghz | lv_stress_v | ivdd18_ma before, after | out_swing_mv before, after |
|---|---|---|---|---|---|---|---|---|
| tt | 210.5 | 101.7 | 47 | 10.8234 | 13.2285 | 1.25937 | 3.4019, 3.4223 | 345.4, 337.2 |
| ss_hot | 197.7 | 104.8 | 86 | 10.7739 | 13.1681 | 1.3514 | 3.3312, 3.3438 | 410.9, 393.8 |
| ff_cold | 224.6 | 109.8 | 8 | 10.8078 | 13.2095 | 1.2754 | 3.6507, 3.6806 | 332.6, 327.6 |

The four mismatch samples at tt locked at both limits, and each took about a fifth of the 557 s of CPU that the nominal run and the samples took together. An earlier state of the change, which stopped every free run after eight periods of code 0, gave the same figures to every printed digit in all five runs.

| ilfd bench, tt, schematic | Code | fcal_ghz | lock_low_ghz | lock_high_ghz | lv_stress_v |
|---|---|---|---|---|---|
| sample 1 | 44 | 4.02140 | 10.8578 | 13.2706 | 1.27867 |
| sample 2 | 43 | 3.99935 | 10.7982 | 13.1979 | 1.26940 |
| sample 3 | 46 | 4.00533 | 10.8144 | 13.2176 | 1.27728 |
| sample 4 | 67 | 3.99285 | 10.7807 | 13.1764 | 1.22932 |

The search that follows a limit that does not lock was checked without transients. Its lines were run in ngspice with each probe's lock decided by a given lock range, and compared with the former search transcribed into Python, for six ranges about 12 GHz (both limits inside, one limit outside on either side, both edges within 5%, a range narrower than the 5% step, and a range that misses the centre). Every case gave the same lock edges, edge flags and centre flag as the former search. No transient run of the bench has yet had a limit that does not lock.

The drawn ILFD's configuration runs the same deck on the extraction, where both limits also locked at every corner, so it gets the same two injected runs and the shorter free runs. In the CI run of b901a50 its spec check took 285 s for the three corners, and its ilfd bench gave a least lock reach of 7.47, 7.69 and 7.49% at tt, ss_hot and ff_cold (extracted), as before the change.
