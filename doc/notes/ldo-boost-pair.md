# Proportional start-up pair

## Failure

A second PMOS pair, comparing the undervoltage tap with vref on a 20 uA tail and enabled while pgood was low, fed the amplifier output so that its current faded as the rail neared the threshold. The rail settled at 2.07 V and pgood never rose after a cold start at tt with the 13.6 mA load (copy of the rail_start deck of benches/calibrate.py, signoff sim, schematic).

## Cause

The pair still passed about 3 uA into the amplifier output with the rail above its target. The main amplifier has a Gm of only 20 uS, so every microampere left at its output offsets the feedback node by about 50 mV. The overvoltage comparator then held pgood low, which kept the pair enabled.

## Fix

None. A current added at the amplifier output must be exactly zero near regulation, so the pair was removed.
