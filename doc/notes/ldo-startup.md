# Rail overshoot at start-up

## Failure

At no load the rail overshot to 1.936 V during the 10 us vin ramp (tt, benches/ldo.sp, schematic) and to 1.894 V at ss_hot after a first fix, above the 1.89 V limit that the vdd18 blocks are designed for. A 2 us soft start then removed the overshoot but left the rail at 1.33 V at 16 us (ss_hot).

## Cause

The amplifier could charge its 106 pF zero capacitor with only 10 uA, 0.1 V/us, so its output lagged while vref rose and then overshot once vref stopped. At no load only the 500 uA bleed and divider can pull the rail down, 0.6 V/ms on 800 pF. The 20 pF soft-start capacitor loaded the bias block's vref node through 100 kOhm and slowed vref itself.

## Fix

The amplifier has split 40 uA tails with 40 kOhm between the sources, so the slew current rises fourfold while Gm stays at 20 uS. The amplifier takes vref through 100 kOhm and 5 pF. The rail now peaks at 1.809 V at tt, 1.835 V at ss_hot and 1.798 V at ff_cold, at most 17 mV above its settled value (benches/ldo.sp, schematic).
