# ILFD layout: isolated wells and the top trim code

## Failure

Magic extracts each load as an sg13_lv_nmos with its bulk on its own p-well, which LVS matches to the source, but it extracts no device for the well itself. The kit models the well's junctions as an isolbox (p-well to nBuLay and NWell ring, nBuLay to substrate), about 20 fF at zero bias on each ring node for the 3.1 by 4.5 um p-well of a load. With six isolbox instances added by hand to the extraction of commit 3547dca, the ilfd bench at ss_hot ran the ring at 3.856 GHz at code 127, so the trim search ended on its top code 3.6% under its 4.0 GHz target, which the logic treats as a calibration failure. The lock range still covered the output range (10.41 to 12.72 GHz, lock_margin_pct 3.95%), against 4.146 GHz at code 127 and 7.84% without the wells (ilfd bench at ss_hot on the extraction, hand-run deck, 357 s of CPU).

## Cause

The fixed cap cf was sized on the schematic, which has no well junction and estimates 10 fF of ring wiring, while the drawn ring nodes carry about 22 fF of wiring (35 fF on ring 3) and the well junction on top.

## Fix

layout/ilfd.py records every isolated well, and layout/merge.py adds its junctions to the extraction that signoff simulates, as capacitors at zero bias (the largest value) from the kit's isolbox parameters. cf goes from 85 to 60 fF a side in blocks/ilfd.sp. In a hand-run 7 ns free run at code 127 and ss_hot on the extraction with the junction capacitors, that raised the ring's frequency by 14.6% (3.998 to 4.583 GHz; that deck reads its free runs some 6% above the bench's own).
