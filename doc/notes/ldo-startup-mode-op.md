# Start-up mode without an operating point

## Failure

A start-up mode for the error amplifier, enabled while pgood is low, gave a clean and fast start in every transient but left benches/ldo.sp without an operating point. At tt, ss_hot and ff_cold the bench's first operating point failed (gmin and source stepping both failed) or ran past the bench's time limit, so none of its rows was measured.

The mode added, beside the amplifier:

- a second 40 uA tail on each source, from pref through a switch, with its gate pulled to vin once pgood is high,
- 10 kOhm of rppd through a PMOS switch across the 40 kOhm degeneration, so Gm rises about fourfold,
- 6.2 kOhm of rppd through an NMOS switch across the zero resistor, so the proportional gain only doubles,
- pgood inverted on vdd and a cross-coupled level shifter to vin, so every gate of the mode sits at a rail once pgood is high.

| Start | tt | ss_hot | ff_cold |
|---|---|---|---|
| pgood after a cold start with the 13.6 mA load (us) | 4.16 | 5.54 | 3.43 |
| pgood after a cold start at no load (us) | 3.72 | 4.28 | 3.49 |
| pgood after the end of the 10 us ramp at no load (us) | -0.04 | 0.50 | 0.65 |
| rail peak, cold start with load (V) | 1.798 | 1.805 | 1.793 |
| rail peak, cold start at no load (V) | 1.804 | 1.818 | 1.797 |
| rail peak, 10 us ramp at no load (V) | 1.804 | 1.819 | 1.797 |

pgood rose once in each of these runs. They were copies of the rail_start deck of benches/calibrate.py, with and without its load, and of the start-up ramp of benches/ldo.sp, through signoff sim on the schematic, and none of them needs an operating point at full vin.

## Cause

Not found, and it follows no single device. In benches/ldo.sp at tt the first operating point failed with the whole mode, with the degeneration switch's gate tied to vin, with the degeneration switch and its resistor removed, and with the enable logic alone (level shifter and tail switches, no tails and no resistor switches). With the extra tails removed and everything else kept, the operating points converged but the dropout sweep no longer found its 1% point. In a bare deck of the bias block and regulator at full vin the whole mode failed, and it converged once the degeneration switch was removed, its well tied to its source or its source moved next to amp_s2. The level shifter is bistable, and a ratioed enable from pref and good_n in its place failed in the same way.

## Fix

None yet, so the mode is not in blocks/ldo.sp. The next step is to find the state that the solver cannot settle, for example by sweeping vin in a DC run with the mode forced on and off, and to try an enable without a bistable stage. A nodeset in each deck would hide the problem from the loop decks and is not used.

The cause was not pursued further. A start-up boost that needs no enable, a second pair whose output only conducts while fb lies well below vref_soft, now gives the faster start with every operating point converging (ldo-fast-start.md).
