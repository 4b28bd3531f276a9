# ILFD layout

The injection-locked divide-by-3 is drawn by `layout/ilfd.py`, a gdstk script that places the kit's own devices and
wires them with hand-placed paths. The npn13G2 comes from the kit's cell library, and the MOS devices, rppd resistors,
cap_cmim capacitors and via stacks are the kit's PCells, which `layout/devices.py` writes with KLayout's Python.

![ILFD layout](ilfd_layout.png)

## Floorplan

The three stages stand side by side, each drawn as one half and its mirror image, so the p and n sides are alike and
every stage is the same. From the bottom up, a stage holds:

- the substrate rail, the tail mirror and the ib bus;
- the two npn13G2 pairs, each transistor drawn as two kit cells in parallel;
- the six ring tracks on Metal4, 2 um apart, each running only from the stage that drives it to the stage that it
  drives (ring 3 goes on to the output caps);
- the two tank buses on TopMetal2, with a TopMetal1 stub of the same length from each injection cap that passes under
  both buses and joins its own by a TopVia2;
- the injection caps with the loads beside them, each load in its own isolated p-well;
- the cap column of each side: the fixed cap, the two coarse caps and the four varactor caps, whose top plates are
  joined by one TopMetal1 strip to the stage output. The varactors stand in one isolated p-well on vfine beside their
  caps, the coarse switches sit between their p and n caps, and the resistors stand in columns on the outer side;
- the buses of the fine trim taps, vdd18 and vss.

The reference diode, the coarse-bit inverters, the output caps and their bias divider, and the fine trim ladder stand
in a column to the right of stage 3.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| vdd18, vss | Metal4 | top buses, left end |
| vdd | Metal4 | top bus of the right column, right end |
| ib, vfine | Metal4 | buses across the stages, left end |
| tank_p, tank_n | TopMetal2 | buses across the stages, left end |
| coarse0, coarse1 | Metal1 | gates of the coarse-bit inverters, right column |
| out_p, out_n | Metal3 | bottom plates of the output caps, right column |

## Isolated wells

Each load sits in a p-well over nBuLay, inside an NWell ring that is tied to vdd18, with a p+ tie on the load's source.
Magic extracts the load as an sg13_lv_nmos whose bulk is its own well, so LVS checks the tie to the source, but it
extracts no device for the well itself. The kit models the well's junctions as an isolbox. `layout/ilfd.py` records the
size of every isolated well, and `layout/merge.py` adds each well's junctions to the extraction as capacitors at zero
bias, the largest value: about 20 fF from each ring node to vdd18, and 134 fF from vfine to vdd18 for each of the six
varactor wells (0.81 pF in all). That junction slows the fine trim DAC (doc/notes/ilfd-layout-vfine.md).

## Building and checking

| Command | Result |
|---|---|
| `make layout` | `build/layout/ilfd.gds`, the LVS schematic `build/layout/ilfd.sp`, and the well sizes |
| `make extraction` | `build/layout/ilfd_extracted.spice`, the netlist that the ilfd bench of `signoff/ilfd.toml` simulates |
| `make layout-plot` | `doc/ilfd_layout.png` |
| `signoff run signoff/ilfd.toml` | DRC, LVS, the extraction and the ilfd bench at every corner on it, and the layout fault |

The LVS schematic is `blocks/ilfd.sp` without its estimated wire loads (the cw_ capacitors), which the extraction
replaces, and `blocks/ilfd.sp` no longer carries them. Magic writes every gate finger as its own device, so `make
extraction` merges the fingers of each MOS into one device with ng fingers before adding the well junctions. signoff
checks that this netlist matches the schematic and holds at least half of Magic's wiring capacitance.

You need the klayout module in the Python that `PYTHON_EXE` names (or set `KLAYOUT_PYTHON`).

## In txclk's benches

`signoff/txclk.toml` holds a `[[cell]]` entry with the layout and the extracted netlist, as `signoff/ilfd.toml` does,
so every bench of txclk that holds the ILFD simulates the extraction: ilfd, ilfd_hold, vco, pump, cycles, loop, model,
jitter, locktime, coldstart and the settle bench's fits, and the tables of the logic bench come from it. txclk's
configuration is of kind models, so signoff runs no DRC and no LVS check on the ILFD there. Once a run it extracts
`build/layout/ilfd.gds` with Magic, matches the project's netlist against `blocks/ilfd.sp` with Netgen and checks that
it holds at least half of Magic's capacitance. In a deck, signoff renames a probe of an inner node to the extraction's
flat name (v(xdut.xs1.gate_p) becomes v(xdut.xs1_gate_p)). The scripts probe only the ring nodes, which keep their
names.

Two changes came with it. The extracted load on the tank took the top band at ss_hot below 12.25 GHz, so the VCO's
fixed tank capacitor is 232 fF instead of 250 fF, and the vco bench starts from a 1 fs step
(doc/notes/ilfd-layout-vco-bench.md). The drawn ring moves 0.7 to 1.1% a fine code, and the drawn varactor wells
slowed the fine DAC, so the trim search counts half counts and the DAC settles two to three times faster
(doc/notes/logic-trim-half-counts.md).

## Results

The ilfd bench runs on the extraction at each corner. Its lock search stops at 10% either way, and at every corner
below it was still locked at both limits, so each lock_margin_pct is a lower bound. The schematic column is the same
bench under `signoff/txclk.toml` (`signoff sim` with no mismatch samples), on `blocks/ilfd.sp` with its estimated wire
loads and no well junctions. The extracted column is from the whole signoff run of commit 6929de7 (tt and ss_hot) and
from `signoff sim` on the same sources (ff_cold, whose run in the whole run ran out of its 11 minutes on a shared
machine), and the schematic column was run on the same sources, with the fixed cap at 60 fF. In the CI run of
186013e, with the fine DAC of 24.4k, the same bench of `signoff/ilfd.toml` gave lock_margin_pct 7.52, 7.73 and 7.51% at
tt, ss_hot and ff_cold (extracted).

| Corner | Extracted layout: lock range (code), lock_margin_pct | Schematic: lock range (code), lock_margin_pct |
|---|---|---|
| tt | 10.76 to 13.15 GHz (76), 7.47% | 10.82 to 13.23 GHz (47), 7.72% |
| ss_hot | 10.78 to 13.17 GHz (115), 7.69% | 10.77 to 13.17 GHz (86), 7.65% |
| ff_cold | 10.76 to 13.15 GHz (37), 7.49% | 10.81 to 13.21 GHz (8), 7.85% |

On the extraction the ring's top code runs at 4.32 GHz at ss_hot and its bottom code at 3.37 GHz at ff_cold, so the
4.0 GHz target lies inside the trim range at every corner (12 codes from the top at ss_hot).

| Figure | Value |
|---|---|
| Cell area (ilfd.area_um2) | 24,772 um2, 203.8 by 121.5 um |
| Wiring capacitance that Magic extracts | 916 fF |
| Well junctions that layout/merge.py adds | 927 fF from the p-wells, 413 fF from nBuLay to substrate |
| Ring node wiring (rings 1 and 2, ring 3 with the output caps) | 22.0 to 22.7 fF, 34.5 and 35.0 fF |
| Tank inputs, p and n | 25.08 and 25.01 fF |
| ilfd bench on the extraction with KLU, signoff sim on a shared machine (tt, ss_hot, ff_cold) | 380, 342 and 420 s of CPU (6 min 33 s, 5 min 46 s, 7 min 13 s) |

signoff prints ilfd.wiring_fF as 2257 fF, Magic's wiring and the well junctions together.

### txclk's benches on the extraction

These runs are `signoff sim signoff/txclk.toml BENCH --corner CORNER --samples 0` with the `[[cell]]` entry above
added on an earlier branch (commit 590fd92, before the tank and DAC changes; the README gives the figures of the main
line), one at a time on the shared machine (load average
about 7), with the ILFD from the extraction and every other block from its schematic.
The schematic column holds the same bench on `blocks/ilfd.sp` with its wire loads, run on the same machine just
before the change (ilfd at tt), from the table above (ilfd at ss_hot and ff_cold) or from the CI run of commit
f76f142 (cycles). txclk's configuration runs
without KLU, unlike `signoff/ilfd.toml`.

| Bench, corner | Extracted ILFD | Schematic ILFD |
|---|---|---|
| ilfd, tt | 10.76 to 13.15 GHz (code 76), lock_margin_pct 7.47%, lv_stress_v 1.215 V, 629 s of CPU (10 min 35 s) | 10.82 to 13.23 GHz (code 47), 7.72%, 1.259 V, 484 s of CPU (8 min 14 s) |
| ilfd, ss_hot | 10.78 to 13.17 GHz (code 115), 7.69%, 1.303 V, 630 s of CPU (10 min 32 s) | 10.77 to 13.17 GHz (code 86), 7.65% |
| ilfd, ff_cold | no value: the run passed its 12 minutes (719 s of CPU) in the last lock run, at -10%; it had calibrated code 37 (3.984 GHz) and held lock from -5% to +10% | 10.81 to 13.21 GHz (code 8), 7.85% |
| cycles, tt | count_error 0, correction_sign 1, power_mw 45.82 (vin 41.18, vdd 4.64 mW), lv_stress_v 1.335 V (in the PFD), out_swing_mv 1110, 2363 s of CPU (39 min 54 s) | 0, 1, 45.7 mW, 1.335 V, 1113 mV |

In the cycles bench the calibration picked band 4 and trim code 76, and the lock-point run gave 437 MHz/V at 12 GHz.

## Layout fault

`tests/faults/ilfd_gate_tab_short.patch` starts the injection cap's bottom-plate tab at the output spine's column, so it
ends short of the load gate and every load gate loses its injection cap. LVS catches it.
