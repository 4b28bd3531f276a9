# ILFD output swing into div2

## Failure

The first ring (10 um loads, Nx=1 pairs, 100 fF output coupling) gave only 240 mV peak-to-peak differential at the div2 input at tt, free-running at 5.0 GHz (schematic), below the 300 mV that div2 needs.

## Cause

A source-follower load gives a small-signal resistance of 1/gm, so at a fixed tail current the swing is set by the load overdrive. The 10 um loads ran at about 0.2 V overdrive. The 100 fF coupling also lost a third of the ring swing into the 30 fF of divider input and wiring.

## Fix

The loads are 5 um (overdrive near 0.3 V). This lowers the ring common mode by about 50 mV, so the pairs are Nx=2, which recovers 18 mV of Vbe and keeps the tail above 0.15 V at ff_cold. The output coupling is 250 fF, which passes about 90% of the ring swing. The output is now 338 mV at the calibrated code at tt and 340 mV at ff_cold.
