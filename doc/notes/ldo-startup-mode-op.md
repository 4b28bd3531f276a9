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

Not found. The failure follows the degeneration switch: with that switch removed the operating point converged, and with the switch's source moved to the other side of the resistor it converged in a bare operating-point deck but still failed in benches/ldo.sp. Tying the switch's well to its source and a ratioed enable in place of the level shifter did not help either.

## Fix

None yet, so the mode is not in blocks/ldo.sp. The next step is to find the switch state that the solver cannot settle, for example by sweeping vin in a DC run with the mode forced on and off. A nodeset in each deck would hide the problem from the loop decks and is not used.
