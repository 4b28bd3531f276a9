# Shorter soft start and deglitch

## Failure

Halving the soft-start filter to 0.25 us and the pgood deglitch capacitor to 1 pF moved pgood to 6.54 us after a cold start at tt with the 13.6 mA load, but at no load the rail overshot to 1.93 V at ss_hot, both in a cold start and in the 10 us vin ramp. With the 0.5 us filter kept and only the deglitch at 1 pF, pgood pulsed during the 10 us ramp at ff_cold (first at 7.90 us, last at 10.27 us) and after a cold start at no load at tt and ss_hot. The runs were copies of the rail_start deck of benches/calibrate.py, with and without its load, and of the start-up ramp of benches/ldo.sp, through signoff sim on the schematic.

## Cause

vref from the bias block now rises in about 1.5 us with a spike during the bandgap kick, and the soft start is what keeps the rail's arrival slow enough for the loop to stop it at no load. The comparators still glitch while their tails start at low vin, and a 1 pF deglitch passes those glitches. With 2 pF good_n fell to 0.77 V in the ff_cold ramp, 0.14 V above the inverter threshold.

## Fix

None. The 0.5 us soft start and the 3 pF deglitch stay.

The soft start has since been lengthened to 1 us, because the faster bandgap start lifted the rail past 1.89 V through the 0.5 us filter (ldo-startup.md).
