# Charge pump preset

## Design

When preset is high, a transmission gate (NMOS 10 um, PMOS 20 um) connects out to vmid, and both out-side steering switches are held off. The up switch gate is a NAND of up and presetb, and the down switch gate is a NOR of dnb and preset. Both sources and the replica keep running, and every pump current goes to the dump node, which the buffer holds at the output voltage. The matching loop therefore keeps its bias through the preset, and the pump is ready when preset is released.

| Check | tt | ss_hot | ff_cold |
|---|---|---|---|
| out step after release (preset_jump_mv) | 3.5 mV | 3.2 mV | 3.0 mV |

These figures come from the schematic, in benches/pump.sp at each corner, with preset released at 10 ns at code 7 and the loop filter on out.

## Failure: 100 mV preset error

The first pump had the transmission gate alone. In a DC check of the pump alone (schematic, code 7, up or dn held on), out sat 125 mV above vmid with up on and 101 mV below with dn on at tt, and 155 mV and 146 mV at ss_hot. At vmid = 0.575 V both devices of the gate have little overdrive, so it measures about 450 ohm, far from the few mV that the preset needs.

Turning both sources off during preset fixed it. The down bank's source switches were gated by preset, and the up source gate was disconnected from vbp and pulled to vdd. The same check then gave under 0.02 mV at tt, ss_hot and ff_cold.

## Failure: 49 mV drop after release

With the sources turned off during preset, benches/pump.sp at tt (schematic, code 7, preset released at 10 ns with the loop filter) showed vcp falling 49 mV in the 10 ns after release, and still falling. The up source gate had been charged to vdd, so on release it shared charge with vbp and the up current stayed low while the matching loop recovered. The down bank restarted at once, because its gates sit on the bias diode.

The fix keeps both sources on and holds the out switches off instead, as described above. The same run then gave a step of 5.1 mV with the first sizes of the NAND and NOR, and 3.5 mV with the final sizes. The DC check with up or dn held on has not been repeated for this design, although the out switches are held off whatever the PFD does.
