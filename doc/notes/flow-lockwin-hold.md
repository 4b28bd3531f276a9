# Lock-window group into the logic clock

## Failure

With the lock-window group (lockwin_group, refclk domain) held to single-cycle timing into clk_ctrl, the final report gave -0.59 ns setup slack at slow on its paths into the sequencer. With two reference periods for setup and hold left on the common rising edge, the flow's hold repair stopped at -0.48 ns after the clock tree, and the final report gave -0.58 ns hold slack at fast (lockwin_group[1] to cal.lockwin_history[1]).

## Cause

The group loads only on the reference edge where clk_ctrl falls, so it never changes within two reference periods of a clk_ctrl rising edge, and neither check was a real one. The hold miss is also pessimistic, because with both corners in one session the generated clock's latency up to the divider takes the slow corner's delays at the fast corner (0.50 ns for the divider's clock to output against about 0.19 ns).

## Fix

The SDC gives these paths a setup multiplier of 2 and a hold multiplier of 3, both counted in reference periods at the launch clock (-start), which times them from the falling edge of clk_ctrl on either side.
