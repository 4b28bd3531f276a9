# ILFD trim held across temperature

The ILFD is trimmed once with the VCO tail off, and the code is then held while the chip transmits. A die can be trimmed cold and warm up afterwards, or the reverse, so the ring must stay locked to the VCO at the held code from -40 C to 125 C. If it drifts out of its lock range, the transmit clock stops.

## Bench

benches/ilfd_hold.sp runs the trim search of benches/ilfd.sp at one end of the temperature range and keeps the code it finds. At the other end it free-runs the ring at that code and then injects 11.75, 12.0 and 12.25 GHz through the same tank stand-in (0.5 V on each side behind 150 ohm). Two further points, 5% outside the VCO range (11.16 and 12.86 GHz), show how much margin is left. The bias current and vfine come from blocks/bias.sp, so they move with temperature as they do on the chip. Run the deck at the tt corner. It sets its own temperature between runs with `set temp`, so that only the temperature changes (tt models, vdd 1.2 V, vdd18 1.8 V).

The ring counts as locked when 16 ring cycles after 5 ns span 48 injection cycles to within 0.1% in both 8-cycle halves.

## Results

The figures are from the tt run of benches/ilfd_hold.sp (schematic).

| Trimmed at | Held at | Code | Ring at trim (GHz) | Ring held (GHz) | Drift (%) | 11.16 GHz | 11.75 GHz | 12.0 GHz | 12.25 GHz | 12.86 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | 125 C | 53 | 4.013 | 3.359 | -16.3 | locked | locked | locked | not locked | not locked |
| 125 C | -40 C | 82 | 4.014 | 4.818 | +20.0 | locked | locked | locked | locked | locked |

At a held code the ring slows by about 0.11% a kelvin, which moves the search by 29 codes between the two ends (code 53 cold, code 82 hot). A ring trimmed cold runs at 3.359 GHz when hot, which corresponds to 10.08 GHz at the tank. At 125 C the ring still locks 19.1% above that (12.0 GHz) but not 21.6% above it (12.25 GHz). The hot trim held cold locks at every point, from 22.8% below its free-running frequency (11.16 GHz against 14.45 GHz) to 11% below it (12.86 GHz).

## What follows

A die that is calibrated at -40 C and then heats to 125 C loses lock with the VCO near the top of its range, so a trim that is only held is not enough. One of these must be added:

- Temperature compensation of the ILFD bias, so that the ring at a held code stays within the lock range. A rising (PTAT) share in the tail current must cancel most of the -16% from -40 C to 125 C.
- Trim tracking in lock, in which the logic moves the fine code while the loop runs and the ring follows the temperature.

Note that the tank stand-in keeps its 0.5 V amplitude at both temperatures, so the change in VCO swing with temperature is not part of this check. Only the tt process was run. The ss_hot models at 125 C and the ff models at -40 C were not.
