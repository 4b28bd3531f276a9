# Pump matching loop oscillation

## Failure

In the coldstart bench the pump's replica node rep swings between about 0.44 and 0.73 V with a period of about 10 ns at tt (schematic, this branch), from 10.35 us into the vdd-first run and from about 18 us into the vin-first run, when vdd has come. The bench holds the pump in preset with pump code 0, the reference held low and up and dn at rest. The swing holds the simulator's time step near 2 ns for the rest of each run, which is most of the bench's CPU time (doc/notes/coldstart-running-chain.md).

A hand-run deck of the bias block and the pump alone at tt (schematic, 50 ps largest step, 300 ns, up and dn low) shows the same limit cycle after a 5 uA pulse of 2 ns into rep at 10 ns:

| Pump state | rep from 100 to 300 ns | Period |
|---|---|---|
| preset high, out on the loop filter, vmid from the bias block | 0.438 to 0.723 V | about 9.6 ns |
| preset high, vmid from an ideal 0.575 V source | 0.437 to 0.721 V | about 9.6 ns |
| preset low, out held at 0.575 V by a source | 0.438 to 0.721 V | about 9.6 ns |
| preset low, out held at 0.575 V, code 2 (120 uA) | 0.482 to 0.678 V | about 8.2 ns |
| preset low, out held at 0.575 V, no pulse | 0.583 V, no swing | |

The matching loop therefore oscillates at about 100 MHz once it is disturbed, with preset high or low and whatever drives out. Started from its operating point and left undisturbed, it stays there, so a bench that starts from the operating point and ends within a few tens of nanoseconds may not show it.

## Cause

Not found yet. The loop runs from rep and out through the matching amplifier to vbp and back through the replica up source to rep. The runs above show that its operating point at tt is unstable, but its loop gain and phase have not been analysed, and the other corners have not been run alone.

## Fix

None yet, since the pump is not part of this change. The pump bench, the loop bench and the settle bench have not been examined for the swing on rep and vbp.
