# div2: no division at 4 GHz when hot with fast passives

## Failure

At two of the corner crossings the div2 bench (benches/div2.sp, three div2 stages and the CML-to-CMOS converter,
schematic, this branch) no longer divides as it must:

| Crossing | Nominal run at 4 GHz | First stage output at 4 GHz | Sweep, divides by 8 | Sweep, fails |
|---|---|---|---|---|
| slow_transistors_fast_passives | no feedback edge, third stage output 0.1 uV peak-to-peak | 274 mV | 1 and 2 GHz | 4.3 and 0.5 GHz |
| ff_hot_low | 499.98 MHz, duty 50.2% | 281 mV | 1 and 2 GHz | 4.3 and 0.5 GHz |
| ss_cold | 499.96 MHz, duty 50.6% | 531 mV | 0.5, 1, 2, 4.3 and 5 GHz | 5.5 GHz, and the run passed its 5 minutes at 0.3 GHz |
| fast_transistors_slow_passives | 499.96 MHz, duty 50.2% | 556 mV | 0.2 to 2 GHz, 4.3 and 5 GHz | 5.5 GHz |

The sweep steps through 4.3, 5, 5.5, 6, 6.5 and 7 GHz upward and 2, 1, 0.5, 0.3 and 0.2 GHz downward, and each direction stops at its first failure. The input is the same at every crossing (350 to 354 mV peak-to-peak at the pins). At ss_hot the same bench divides
up to 4.3 GHz (doc/notes/div2-speed.md). The VCO's output range of 11.75 to 12.25 GHz puts 3.92 to 4.08 GHz on the
first stage in lock, and the ILFD trim search counts the free-running ring up to 4.3 GHz.

Note that the bench prints fin_max_ghz = 4 at slow_transistors_fast_passives although its nominal 4 GHz run gave no
output, because the sweep starts at 4.3 GHz and takes 4 GHz as its starting value. signoff fails that run on the
nominal run's failed measures.

## Cause

Both failing crossings are at 125 C with rppd and cap_cmim at their low (bcs) end. ss_hot differs from
slow_transistors_fast_passives only in its passives (wcs, coil 1.03 and wire 1.1 against 0.97 and 0.9), and it
divides, so the passives decide it. The first stage's output swing at 4 GHz halves with the fast passives, which
points to the latch loads (1.3 kOhm of rppd, gm R near 1.6 in the hold phase at tt) and the 295 fF coupling
capacitors. The runs made so far do not separate the resistors from the capacitors, and the latch gain at these
crossings has not been measured.

The 0.5 GHz failures at the same two crossings show edges about 1 ns apart instead of 16 ns, which is the race of a
slow input described in doc/notes/div2-slow-sine-race.md.

## Fix

None yet. The div2 design is unchanged, and the case stands on signoff/pending (corner-crossings).
