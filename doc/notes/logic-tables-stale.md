# Logic tables from older netlists

## Failure

The logic bench and the locktime bench ran on ring and band tables that tb/tables.py had written from the vco and
ilfd bench logs of the signoff run of commit ac96064. Since then the ILFD has had a PTAT share in its bias and its
fixed ring capacitor cut from 85 to 60 fF a side, and the bias block's DAC filter has changed, so the tables read
3.84 GHz at trim code 64 at tt where the ring now runs at 4.29 GHz (2.73 against 3.41 GHz at ss_hot). The locktime bench's lock_time_us, and every case of the logic bench, came from a ring that no longer
exists.

## Cause

Nothing tied the tables to the netlists they came from. They were copied once from a recorded run, and no run or test
noticed when a block changed.

## Fix

The locktime bench makes its own tables at its corner from the corner's netlists, through the oscillator deck of
benches/calibrate.py (`ring_frequency`, `vco_frequency`), and runs the logic on them. It runs only what the logic's
searches reach for 11.75, 12.0 and 12.25 GHz and fits the rest. The committed tables of the logic bench are the
tables of those runs at each corner (`make tables`), each with the sha256 digest of the block files that its runs
simulate, and a pytest fails when the blocks differ from it. doc/calibration.md describes the tables.

Attempts, locktime bench on this branch (schematic for the cold start and the tables, model around the logic). CPU
is that of ngspice and Icarus as the bench prints it.

| Attempt | Corner | Ring runs | VCO runs | CPU | lock_time_us |
|---|---|---|---|---|---|
| Ring by the trim search for each target and the coarse anchors; VCO at three points in every band in which the loop can be released, bands followed both ways within 1.25% of the target | tt | 15 | none | 286 s of the run | none, stopped at the bench's 5 minutes before the first VCO run |
| Ring at the anchors and at the codes nearest each target by the five-term fit, fitted again until no new code; VCO at vmid in every probed band and on the side of vmid that vctrl crosses in every released band, bands followed both ways from 0.7% below to 1.2% above the target | tt | 10 | 17 | 629 s | 25.482 |
| As above | ss_hot | 10 | 10 | 504 s | 31.406 |
| As above | ff_cold | 13 | 18 | 776 s | 22.928 |
| As above, with the fit held to the run codes, so that the nearest code is found in fewer runs and the table equals each run code's value (fit residual up to 0.95% before) | tt | 10 | 17 | 595 s | 25.434 |
| As above | ss_hot | 10 | 10 | 481 s | 31.439 |
| As above | ff_cold | 10 | 18 | 691 s | 23.901 |

The committed tables come from a second run of that code at each corner, which gave the same tables and figures in
609, 416 and 755 s, and lists a band run only to fix the VCO fit (band 0 at ff_cold) apart from the probed bands.
