# Lock-window group into the logic clock

## Failure

Held to single-cycle timing, the paths from the lock-window group (lockwin_group, refclk domain) into the sequencer failed setup at slow by 0.59 ns (launch on one reference edge, capture on clk_ctrl's rising edge 2 ns later). With two reference periods for setup and hold left on the common rising edge, the flow's hold repair stopped at -0.48 ns after the clock tree, and the final report gave -0.58 ns hold slack at fast (lockwin_group[1] to cal.lockwin_history[1]).

## Cause

The group loads only on the reference edge where clk_ctrl falls, so it never changes within two reference periods of a clk_ctrl rising edge, and neither check was a real one. The hold miss was also pessimistic, because with both corners in one session the generated clock's latency up to the divider takes the slow corner's delays at the fast corner (0.50 ns for the divider's clock to output against about 0.19 ns).

## Fix

The SDC gives these paths a setup multiplier of 2 and a hold multiplier of 3, both counted in reference periods at the launch clock (-start), which times them from the falling edge of clk_ctrl on either side. The worst clk_ctrl paths then had 0.81 ns of setup slack at slow and 0.11 ns of hold slack at fast (flow bench, the flow's RC extraction of the routed layout, signoff sim on commit 0ba44af).
