# Output range lost at the slow and fast corners

## Failure

The design that tuned 11.24 to 12.99 GHz at tt reached no higher than 12.24 GHz at ss_hot and no lower than 12.02 GHz at ff_cold (benches/vco.sp, schematic). Neither corner covered 11.75 to 12.25 GHz, and the band overlap at ss_hot fell to 29 %.

## Cause

Most of the tank capacitance is cap_cmim, which moves 10 % at the capacitor corners, and the coil moves 3 %. Together with the device and temperature shifts the frequency moved by -5.8 % at ss_hot and +6.3 % at ff_cold. At ss_hot the bank step also grows with the MIM corner while the varactor step shrinks by about a tenth, which is why the overlap falls there.

## Fix

The typical range was widened to 10.93 to 13.08 GHz. The bank was scaled by 1.28, the varactor by 1.14, and the fixed capacitor was trimmed to hold the top of the range. The varactor gate bias was then raised from 1.00 to 1.04 V to recentre its tuning curve inside the pump window at ss_hot. In the same step the base bias rose by 50 mV and the fixed capacitor lost 2 fF, and the least overlap at ss_hot went from 27.8 % to 31.8 %. The runs of benches/vco.sp now give 10.28 to 12.34 GHz at ss_hot and 11.68 to 13.87 GHz at ff_cold, with at least 31.8 % overlap (schematic). This raised Kvco near 12 GHz to about 430 MHz/V at tt, above the 350 MHz/V aimed for, because the overlap at ss_hot needs the larger varactor step.
