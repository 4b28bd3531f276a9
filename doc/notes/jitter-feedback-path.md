# Jitter bench: feedback path from device noise

The jitter bench weighted the pump's noise by the model's default reset overlap of 150 ps, while the PFD holds up and
dn together for 315 to 600 ps, and it carried the ILFD, dividers, converter and PFD as an allowance of 0.3 ps rms on
each feedback edge. The allowance stood in because a latch at its crossing has no stable operating point for
`.noise`.

## Fix

The bench now runs the PFD and pump with edges in phase at the corner and weights the pump's four steering states by
the time the PFD holds each. The ILFD takes the VCO's impulse-sensitivity method in its locked state, and each
crossing that sets a feedback edge is read by `.noise` with the devices on the node held at the run's voltages at
that instant (doc/model.md, "Jitter estimate of the jitter bench").

## Attempts

1. Ring kicks read against one linear fit of the tank's edges and one resting place of the ILFD output from before the
   first kick, summed over the five output edges up to the next kick (jitter bench at tt, schematic, on this branch
   before the fix below). Every kick gave an area of the same sign, -2883 to -5485 rad fs for 2 fC, mean -4600 rad fs.
   The output edges wander by about 0.3 ps against the tank over the 10 ns of ring kicks, as the oscillators' bias
   still settles, and five edges summed that wander into every kick. The ILFD's share read 0.031 ps and `rj_ps`
   0.9996 ps, with the pump at 0.310 ps (0.173 ps at the 150 ps default).
2. Each output edge placed in the tank's cycle by counting between the tank's own edges, and each kick's area summed
   over the three edges after it from the two before it. From the same run's waveforms the areas run from -431 to
   +1802 rad fs for 2 fC and follow a smooth curve over the cycle, and they change by 10 to 20% with two or four
   edges after the kick. This is the bench's method.
3. Six ring kicks after a 1 ns pause instead of eight after 1.5 ns, with two harmonics instead of three, which cuts the
   kicked run from 28.2 to 25.2 ns (jitter bench at tt, schematic, commit 76ca6d0). The areas run from -440 to
   +1952 rad fs for 2 fC, the ILFD's share is 0.0066 ps against 0.0061 ps with eight kicks, and `rj_ps` reads
   0.9992 ps as before. The whole bench took 686 s of CPU against 740 s with eight kicks, both on the shared host
   with a load average near 8.
