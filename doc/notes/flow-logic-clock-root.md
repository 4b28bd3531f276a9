# Logic clock root in the flow

## Failure

With clk_ctrl created as a generated clock on the divider's own output (divider[1] Q), the flow's clock tree step crashed with a segmentation fault. With a buffer inserted after the divider and the clock moved to its output, the tree builder skipped the net as one that a clock buffer already drives (CTS-0105). That buffer alone then drove all 301 registers of the logic clock. The final report of that run gave -2.43 ns hold slack at fast on paths into clk_ctrl (it also lacked the derate after synthesis and the lock-window exceptions).

## Cause

The tree builder can't start a tree at a register's output, and it takes any buffer at the root of a clock net as its own.

## Fix

After the floorplan, flow/clock_root.tcl adds an AND gate (sg13g2_and2_2) with both inputs on the divider's output and moves the 301 register clock pins to its output. The SDC puts clk_ctrl on that gate once it exists, and the tree builder then builds a tree of 301 sinks for it.
