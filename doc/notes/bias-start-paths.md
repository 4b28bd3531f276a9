# Bias inputs without a path before their rail

## Failure

In a cold start of the top level the bias block's currents reach three inputs that have no path to ground yet, and each of them charges to vin:

| Node | Held by | Sequence | Largest lv stress |
|---|---|---|---|
| ib_vco and the VCO's tail gate | the replica switch, gated from the 1.2 V tap of vdd18 | either, until vdd18 rises | 2.50 V across xvco.xmref and xvco.xmtail, 2.27 V across xvco.xmrep |
| ib_cp | the pump's diode switches, gated by vdd | vin first, until vdd comes | 2.50 V across the pump's diode, bank and amplifier tails |
| dac_src in the bias block | the trim DAC's reference switch, gated by vdd | vin first, until vdd comes | 1.74 V across xbias.xsfd |

These figures come from the coldstart bench at tt on the schematic, with the blocks as they were before the fix and an earlier setting of the bench (20 ns step, vdd rising in 100 ns at 14 us). With vdd first and vin rising from 1.0 us, ib_vco stood above 1.5 V from 1.36 to 4.83 us and peaked at 2.50 V, and the tail gate followed it through its 20 kOhm filter. With vin first, ib_cp held 2.50 V until vdd rose at 14 us.

## Cause

Each reference diode sits on a switch that copies the switch in series with the block's own current sources, so that the mirror ratio holds at the switch's drop. The switch is gated from the block's rail (vdd18 for the VCO, vdd for the pump and the DAC), while the current comes from vin through the bias block's hv mirrors. Until that rail is up the mirror output is an open current source, and its node rises to vin. The ldo bench watched only the bias block's and regulator's own lv nodes with vdd present, so it could not see any of the three.

The other inputs fed from the bias block have a path that needs no rail: the ILFD, buffer, converter and window comparators sink their current in a diode to ground, the dividers in a diode and a 4 kOhm resistor, and the regulator in an hv diode.

## Fix

Each of the three nodes gets a small lv PMOS clamp to ground (w=2u l=0.13u), gated by the same rail as its switch, with its n-well on the node:

| Clamp | Node | Gate | Gate above the node in operation |
|---|---|---|---|
| xvco.xmclamp | ib_vco | vrep (1.22 V) | 0.61 to 0.68 V |
| xbias.xccp | ib_cp | vdd | 0.68 to 0.84 V |
| xbias.xcfd | dac_src | vdd | vdd, since the switch holds dac_src at ground |

The last column is read at the end of the vin-first runs at the three corners. While the rail is low the clamp conducts the reference current with the node about 0.6 V above its gate, so the node follows the rail up while the block's own switch takes the current over. In operation the clamp's gate sits well above its source and its drain junction is reverse biased, so the running bias does not change. The pump's clamp is placed at the bias block's output, so the pump's own netlist is unchanged.

The bias bench holds every current output at 1.5 V once, which puts ib_cp 0.3 V above vdd. The pump's clamp then draws about 0.3 uA, so that point reads ib_at_1v5_ua 20.013 instead of 20.043 uA (mean of nine outputs) and ib_spread_pct 1.773 instead of 0.431% (bias bench, tt, schematic, before and after the fix). Every other figure of the bench is unchanged to the printed digits. In operation ib_cp sits at 0.42 to 0.46 V.

## Attempt

An NMOS clamp on ib_cp (w=2u l=0.5u) with its gate pulled up to ib_cp through a long PMOS (w=0.3u l=5u, gate vdd) and down by an NMOS (gate vdd) drew only a few nA at the bias bench's 1.5 V point (ib_spread_pct 0.444%). It failed the cold start. As vdd rose after vin, the pull-down grounded the clamp's gate at about 0.46 V of vdd, before the pump's switch could carry 20 uA, and ib_cp rose to 1.50 V at ss_hot (coldstart bench, vin first, 17.4 us, schematic, lv_stress_v 1.4996 V on xcp.xd1). The PMOS clamp has no such gap because it stays on until vdd is within a threshold of ib_cp.

After the fix the coldstart bench gives, on the schematic (this branch):

| Corner | vin first (V) | vdd first (V) | lv_stress_v (V) | Largest |
|---|---|---|---|---|
| tt | 1.224 | 1.270 | 1.2705 | xcp.xmatch.xp3, drain to bulk, as vin rises |
| ss_hot | 1.222 | 1.214 | 1.2218 | xvco.xmrep, gate to source, in operation |
| ff_cold | 1.261 | 1.328 | 1.3281 | xcp.xmatch.xp3, drain to bulk, as vin rises |

ib_vco now peaks at 1.07, 1.10 and 1.04 V at tt, ss_hot and ff_cold, as the rail comes up and the replica takes the current over from the clamp. The vco bench at tt gives the same 48 frequencies as before the fix, and the bias bench at tt still passes.
