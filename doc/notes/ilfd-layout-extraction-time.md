# ILFD layout: bench time on the extraction

## Failure

The ilfd bench on Magic's extraction of the first floorplan did not finish in its 9 minutes at tt, after 9 free runs and 3 of its lock runs (the schematic runs the whole bench in 276 s of CPU at tt).

## Cause

Magic writes every gate finger as its own device, so the extracted ILFD has 173 MOS instances against 46 in the schematic (24 for each tail alone), and the PSP model is evaluated for each of them at every time point. The 937 wiring capacitors cost less: a 7 ns free run at ss_hot took 41.9 s of CPU with them and 31.3 s without.

## Fix

layout/merge.py merges the fingers that share their gate, bulk, drain and source pair, length and finger width into one device with ng fingers and the summed widths, areas and perimeters, and `make extraction` writes that netlist from Magic's own, which signoff then simulates in place of Magic's. The same free run took 19.5 s of CPU and gave 3.4221 GHz, against 3.4247 GHz with the fingers apart (hand-run deck from the bench at ss_hot, commit 3547dca's layout).

## Second failure

With the fingers merged, the bench took 312, 322 and 421 s of CPU at tt, ss_hot and ff_cold (signoff sim, commit 0139fbe's layout), and the configuration gave it 11 minutes. In the whole signoff run of commit 6929de7, with the two workers of that run beside other simulations on the machine (load average about 4), ff_cold had not finished after 11 minutes and its row gave no value. tt and ss_hot met the row.

## Fix

The configuration's spice options add KLU. The same 7 ns free run at ss_hot, with the well junctions and the 60 fF fixed cap, took 20.4 s of CPU with KLU against 30.1 s without, at the same frequency (hand-run deck, both run at the same machine load). With KLU the whole bench at ff_cold took 7 min 13 s (420 s of CPU) and at tt 6 min 33 s (380 s) on the shared machine, with lock_margin_pct 7.49% and 7.47% as before (signoff sim, commit 6929de7 with KLU).
