# Charge pump net charge at zero phase offset

## Design

Each steering pair is driven make-before-break from local gates inside the pump. The PMOS pair gates fall fast and rise slowly (2 um pull-down, 0.6 um pull-up), so both up switches conduct for a moment at every change of path. The NMOS pair gates rise fast and fall slowly (2 um pull-up, 0.15 um pull-down) for the same reason. The gates on the out side are a NAND with presetb (up) and a NOR with preset (down), so that preset holds both out switches off while both sources keep running into the dump node. The PFD now drives only these gates.

With this drive the pump delivers the following net charge a reference cycle at zero phase offset. The figures come from the schematic, in benches/pump.sp at each corner (net_charge_fc is the worst of the three codes).

| Corner | Code 0 | Code 3 | Code 7 | net_charge_fc |
|---|---|---|---|---|
| tt | +0.45 fC | +0.02 fC | -0.43 fC | 0.45 fC |
| ss_hot | -0.32 fC | -0.40 fC | -0.22 fC | 0.40 fC |
| ff_cold | +0.91 fC | +0.42 fC | -0.12 fC | 0.91 fC |

You should read 1 fC as about 5 ps of static phase offset at code 3. Note that ff_cold at code 0 has the least margin. The same runs give a static up/down match within 0.43% at tt, 2.8% at ss_hot and 1.7% at ff_cold over 0.30 to 0.85 V (worst_match_pct).

## Failure: +5.6 fC at code 3

The first pump drove its steering switches straight from the PFD outputs. At zero phase offset it delivered the charges below, so the loop would settle with a static phase offset of about 28 ps at tt, more than the 25 ps lock-error limit. Code 3 at tt comes from benches/pump.sp. The other figures come from a copy of that bench reduced to the PFD, pump and filter, at the named corner, schematic.

| Corner | Code 0 | Code 3 | Code 7 |
|---|---|---|---|
| tt | +4.1 fC | +5.6 fC | +8.5 fC |
| ss_hot | +3.3 fC | +4.8 fC | +6.1 fC |
| ff_cold | +2.3 fC | +2.8 fC | +6.2 fC |

The static currents match within 0.5% at tt, so the error is dynamic. The steering pairs broke before they made. With the PMOS sources (sp) near 0.72 V, the dump-side switch turned off when up passed about 0.37 V, before its partner to out turned on. The up source then charged sp by about 0.2 V, and that charge went into out when the switch closed. The NMOS side had the same gap with about half the source-node capacitance, so up won.

## Attempts

Three changes to the PFD drivers were simulated first in a copy of the bench at tt, before the preset gating of the sources, when the original drivers gave +8.2 fC there. None is kept.

| Change | Net charge a cycle, code 3 |
|---|---|
| always-on pass gate (0.3, 0.5 and 2 um) ahead of the up and dn inverters | -25, -9.4 and -32 fC |
| inv_1 for up and dn, inv_4 for upb and dnb | +12 fC |
| inv_4 for upb alone | +8.5 fC |

Plain skewed inverters (eight devices) were then placed in the pump, with the old preset gating that turned both sources off. The reduced bench gave +0.65, +0.03 and -0.64 fC at codes 0, 3 and 7 at tt, -0.19 to -0.74 fC at ss_hot and +0.87 to -0.30 fC at ff_cold. The residual has a part that is fixed and a part that grows with the current. The widths of the driver devices move the second part, so they set the balance between code 0 and code 7. This version failed the preset release (see cpump-preset.md), which led to the NAND and NOR on the out side.

The first NAND and NOR used 4 um devices in both places of each stack. The reduced bench then gave -0.30, -1.22 and -2.16 fC at tt. A 3.5 um stack for the down side (with 0.45 um slow PMOS) centred tt but gave +1.2 to +1.8 fC at ff_cold, because the series PMOS pull-up moves the down switch timing strongly with the corner. The fix places the gating device at 8 um, so that the stack acts like the single 2 um device of the inverter, and trims the down input device to 2.3 um.
