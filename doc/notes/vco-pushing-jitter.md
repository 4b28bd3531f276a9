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

The varactor, replica and band-switch levels now come from a ladder fed by a copy of the bandgap-derived ib, and
the varactor level passes a two-section filter with poles near 38 and 260 kHz (doc/notes/vco-pushing-bias.md). The
pushing fell to -11.4, -8.4 and -11.6 MHz/V at tt, ss_hot and ff_cold (vco bench, schematic). The jitter bench on
this branch gives the figures below, with the estimate as it stood at commit a615065 (schematic). The figures in
parentheses are those of the CI run of f76f142.

| Jitter bench, this branch | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCO pushing at the lock point | -4.8 MHz/V | -2.8 MHz/V | -14.4 MHz/V |
| rj_ps | 0.409 ps rms (0.958 before) | 0.441 ps rms (1.098 before) | 0.236 ps rms (0.788 before) |
| sij_ps | 0.017 ps peak (0.895 before) | 0.012 ps peak (0.879 before) | 0.051 ps peak (1.063 before) |

The estimate's decks model the ladder as fed from a held rail, so rj_ps leaves out the new level's own noise, about
85 fs rms at tt by the runs of doc/notes/vco-pushing-bias.md. The largest share of sij_ps is now the VCO's
remaining deviation (0.014, 0.008 and 0.048 ps), set by the regulator's rejection of 28.8 to 28.9, 29.3 to 29.7 and
27.5 to 27.6 dB at 10 MHz at tt, ss_hot and ff_cold, which leaves 1.7 to 2.1 mV of the ripple on vdd18. The VCO's
tail line now leads rj_ps with 0.34, 0.35 and 0.12 ps rms, because the tail mirrors its 20 uA reference 200 times.
A tail gate filter with its corner below the loop bandwidth (it is near 8 MHz now) could lower that share, which was
not tried.
