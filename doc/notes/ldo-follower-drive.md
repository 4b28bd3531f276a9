# Source-follower gate drive

## Failure

The first regulator drove the pass gate from a PMOS source follower. At tt the amplifier output clipped at 0.17 V and the rail fell from 1.796 V at no load to 1.779 V at 20 mA (benches/ldo.sp, schematic). A wider follower removed the clipping, but the ss_hot run still gave only 15.8 dB of rejection at 10 MHz.

## Cause

The 40 um follower needed 1.25 V of vsg at 500 uA, more than the amplifier could give. With the wider follower the gate could follow vin only if the amplifier output did, through the 10 kOhm zero resistor returned to vin. The follower's own gate-drain capacitance, about 90 fF to vss, held that node back by 5.7% at 10 MHz, and 7% of the input ripple appeared across the pass device's gate and source. With the feedback node AC-grounded the rail still carried ripple only 14 dB below the input (ss_hot, AC run of the same circuit).

## Fix

The pass gate now hangs on a diode-connected PMOS from vin at 1/8 of the pass width, and a cascoded NMOS transconductor sets its current. The gate follows vin through the diode without any help from the amplifier, whose output is referred to vss. See ldo-psrr.md for the rest of the rejection budget.
