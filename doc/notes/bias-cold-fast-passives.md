# Bias core off in the operating point at -40 C with fast passives

## Failure

The bias bench (benches/bias.sp, schematic, this branch) ends with an operating point of every output at 0.5 V,
first at -40 C and then at 125 C, with the process, passives and supplies of the corner it runs at. At the crossing
slow_transistors_fast_passives (ss MOS and npn13G2, rppd and cap_cmim at bcs, vdd 1.14 V, vin 2.375 V) the -40 C point
gives ib_vco_m40c_ua = -2.60 and ib_ilfd_m40c_ua = -2.78, where a working core gives about 18 and 16 uA. The 125 C
point of the same run gives 22.17 and 27.05 uA, and at ss_cold (the same MOS with wcs passives) the -40 C point
gives 18.53 and 15.69 uA.

## Cause

Not established. Outputs that carry current the wrong way show that the core is not running in the operating
point found at -40 C, but the run does not show which node holds it there. The bench reaches that point by an
operating point after a change of temperature, not by a start-up transient, so it does not show whether the core
would stay off from a cold start. The start-up kick at slow transistors, fast passives and -40 C has
not been run.

## Fix

None yet. The bias block is unchanged. A start-up transient of the bias bench at ss, bcs passives, -40 C and the low
supplies would show whether the kick starts the core there.
