# ILFD output swing into div2

## Failure

The first ring (10 um loads, Nx=1 pairs, 100 fF output coupling) gave only 240 mV peak-to-peak differential at the div2 input at tt, free-running at 5.0 GHz (schematic), below the 300 mV that div2 needs.

## Cause

A source-follower load gives a small-signal resistance of 1/gm, so at a fixed tail current the swing is set by the load overdrive. The 10 um loads ran at about 0.25 V overdrive. The 100 fF coupling also lost almost a quarter of the ring swing into the 30 fF of divider input and wiring.

## Fix

The loads are 5 um (overdrive 0.36 V at tt). This lowers the ring common mode by about 0.1 V, to 0.99 V at tt, so the pairs are Nx=2 to recover about 18 mV of Vbe, and the tail is 120 um wide so that it still carries 1.08 mA with 0.17 V across it. The output coupling is 250 fF, which passes about 90% of the ring swing. At the calibrated code, loaded by the first div2, the output is now 362 mV at tt, 380 mV at ss_hot and 363 mV at ff_cold (benches/ilfd.sp, schematic).
