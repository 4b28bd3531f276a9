# Supply-induced and random jitter set by the VCO's pushing

## Failure

The model bench gives a supply-induced jitter of 1.053 ps peak at ff_cold, against a limit of 1.0 ps, and 0.838 and
0.819 ps at tt and ss_hot, against a stretch target of 0.5 ps. Its random jitter is 1.115 ps rms at ss_hot, over
the stretch target of 1.0 ps (0.977 ps at tt, 0.788 ps at ff_cold). All figures come from the model bench on the
schematic, one run at each corner.

## Cause

The VCO pushes by -296, -306 and -316 MHz/V from vdd18 at tt, ss_hot and ff_cold, about twice the 150 MHz/V of the
plan. The varactor's gate bias is a tap of vdd18, so rail noise and ripple reach the varactors as if they were on
vctrl. The regulator passes 3.6, 3.4 and 4.2% of the 10 MHz ripple on vin (28.9, 29.4 at the trough and 27.5 dB),
which leaves 1.7 to 2.1 mV on vdd18 and a deviation of 518 to 663 kHz. At ff_cold both the pushing and the
ripple on the rail are at their largest.

The same path dominates the random jitter. The regulator's output noise gives 0.75 to 0.92 ps rms of the total
through the pushing, 68 to 90% of the variance. At 100 kHz and tt, 97% of that noise comes from the bias block through the regulator's
reference, and 88% from the bandgap's core amplifier alone (its NMOS loads and PMOS pair, about half flicker and half
channel noise), by the device contributions of the bench's regulator noise deck.

## Fix

Not applied. A bandgap-referenced bias for the varactor gates would remove most of the pushing. It changes
blocks/vco.sp and is listed separately (vco-pushing). At ss_hot the VCO's tail line adds 0.57 ps rms, because the
tail mirrors its 20 uA reference 200 times. A tail gate filter with its corner below the loop bandwidth (it is near
8 MHz now) could lower that share, which was not tried.
