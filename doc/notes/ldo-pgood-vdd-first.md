# pgood asserted before vin

## Failure

In the coldstart bench's vdd-first run, pgood is high from the time vdd passes half its level (0.50 us) until 1.79, 2.52 and 1.38 us at tt, ss_hot and ff_cold, while vin is still at 1 mV or only just rising (vin rises from 1.5 us). It then falls and rises again once the rail is up, at 14.5, 18.55 and 12.22 us (coldstart bench, schematic, this branch).

In the same runs the bias block's ready flag rises and falls 49 times at tt and 63 times at ff_cold between about 1.7 and 6 us, every 60 to 90 ns, before it stays high (at 6.30 and 6.05 us). At ss_hot it rises twice. The bias outputs move by about 27 mV at tt with it (ib_div1). This was seen with a 10 ns ceiling on the time step and has not been run at a finer step.

## Cause

pgood is an inverter on vdd driven from good_n, which sits on 3 pF. When vdd rises, good_n starts at 0 V, and only the 2 uA pull-up from vdd charges it, because the comparators that would hold it low run from vin. The inverter reads good_n as low, and pgood is high, for the 1 to 2 us that the pull-up takes to reach the inverter's threshold. The 3 pF filter rejects short pull-downs of a charged good_n, but it cannot reject its own charging at power-up.

The ready flag follows the bandgap's start-up sense node, which crosses the flag's threshold repeatedly while the core leaves its start-up kick.

## Fix

None yet, since neither block is part of this change. The sequencer in rtl/txclk_cal.sv returns to waiting for pgood whenever pgood is low, so a false start in this window is dropped when pgood falls. That was read from the source, not simulated. Holding good_n high from vdd until the comparators on vin run, for example by a stronger pull-up that they release, would remove the window.

The bandgap's start-up now presets its amplifier output (bias-startup-preset.md), and in a vin step with vdd present ready rises once, 0.23 to 0.46 us after the step. The coldstart bench's vdd-first run has not been run on it.
