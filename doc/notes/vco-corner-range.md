# Output range lost at the slow and fast corners

## Failure

The design that tuned 11.24 to 12.99 GHz at tt reached only 10.83 to 12.24 GHz at ss_hot and 12.02 to 13.82 GHz at ff_cold (benches/vco.sp, schematic). Neither corner covered 11.75 to 12.25 GHz, and the band overlap at ss_hot fell to 29 %.

## Cause

Most of the tank capacitance is cap_cmim, which moves 10 % at the capacitor corners, and the coil moves 3 %. Together with the device and temperature shifts the frequency moved by -5.8 % at ss_hot and +6.3 % at ff_cold. At ss_hot the bank step also grows with the MIM corner while the varactor step shrinks by about a tenth, which is why the overlap falls there.

## Fix

The typical range was widened to about 10.9 to 13.05 GHz. The bank was scaled by 1.28, the varactor by 1.15, and the fixed capacitor was trimmed to hold the top of the range. This raised Kvco near 12 GHz to about 420 MHz/V at tt, above the 350 MHz/V aimed for, because the overlap at ss_hot needs the larger varactor step.
