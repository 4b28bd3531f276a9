# Calibration restarted without a count on a pgood fall

## Failure

The sequencer answered every fall of pgood by lowering vco_en and waiting for pgood again, with no restart counted
and no flag. When the VCO's tail pulls vdd18 down at each vco_en rise, the chip calibrates for ever. With pgood low
from 1 to 3 us after every vco_en rise, the logic started 16 attempts in 120 us and still read no flag and 0 restarts
(case rail_at_every_start, hand-run on the earlier RTL with a cause signal tied to zero, tables of tb/tables at tt).

The flags of an attempt were also never cleared when the next one started. With vdd first, a false pgood from 0.5 to
1.8 us after reset walks the trim search into no_fb before the 1.8 V rail is up. The chip then locked after the real
pgood at 5 us with no_fb still set next to lock, flags 0x03 (case vdd_first, same run).

## Cause

The restart on a pgood fall was written for a supply that is not up yet, and it sat outside the failure count. Only
a restart request cleared the flags.

## Fix

A pgood fall in any state except waiting for pgood and stopped is now a failure, with its own flag rail (bit 7 of
flags), and counts toward the three restarts. The stop after the last failure is left only on reset or request. A
stop on no_fb is still left when pgood falls, without a count. The failure flags are copied into a new cause register
(address 11) and cleared when pgood starts the next attempt, and lock clears cause.

In the logic bench (no corner, tables of tb/tables), rail_at_every_start now ends in fail and rail after 3 restarts,
at the fourth pgood fall 27.5 us after pgood, and holds its stop. vdd_first locks 10.072 us after the real pgood with lock alone in flags.
rail_in_lock (pgood low from 2 to 5 us after lock) reads rail while down and locks again after one restart, 25.1 us
after pgood. Every earlier case keeps its lock time.

This repair makes the loop visible and ends it, but a chip whose rail dips at every vco_en rise still fails. With
pgood low from 1 to 3 us after each rise, lock_results at tt ends all three targets in fail after 3 restarts (hand-run
on tb/tables). The rail itself must hold pgood high across the vco_en step.
