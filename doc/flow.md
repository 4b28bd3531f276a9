# Stock flow

The calibration logic (top module `txclk_logic`, rtl/) is placed and routed by the kit's stock OpenROAD flow, the
OpenROAD-flow-scripts installation at `$FLOW_HOME` with its ihp-sg13g2 platform. `flow/run.py` runs every stage from
synthesis (Yosys with its built-in `read_slang`) to the final report, then reads the slack and the routing
violations. Nothing of the flow is copied into the project. It writes only to its own work folder.

The flow is a command bench of signoff/txclk.toml, and CI runs it on one core. You run it as

    signoff sim signoff/txclk.toml flow

which works in build/signoff/txclk.sim.flow/ (`make flow` runs the same script in build/flow/). It prints each
clock's worst setup and hold slack at both corners as it goes, and ends on three figures.

| Figure | Meaning | Source |
|---|---|---|
| setup_slack_ns | worst setup and recovery slack over every path group, slow and fast corner | flow/slack.tcl, run in the final stage's session |
| hold_slack_ns | worst hold and removal slack, as above | as above |
| route_violations | DRC violations that the detailed router leaves, plus antenna net violations after it | the router's DRC report and log |

A failed stage, a missing report, a clock without a path at a corner, or a garbled slack line makes the bench exit
with an error instead of printing a figure.

## Clocks and constraints

The SDC is flow/txclk_logic.sdc.

| Clock | Source | Period | Registers |
|---|---|---|---|
| refclk | port refclk | 2.0 ns | divider, reset and lock-window synchronisers, lock-window count |
| clk_ctrl | generated, refclk divided by 4, on the output of clk_ctrl_root | 8.0 ns | sequencer, registers, flag and Gray-count synchronisers |
| fb | port fb | 1.5 ns | feedback counter, on the falling edge |

- fb runs fastest while the coarse trim search counts the first coarse code at or above its target (see below), and 1.5 ns leaves 4% over that bound.
- The count and its Gray copy load only on every other falling edge of fb, where half is high. Paths from one count register into another therefore get two fb periods for setup, with hold on the launch edge. Each register's path to itself and every path from half keep one period.
- refclk and clk_ctrl are asynchronous to fb. The Gray count crosses through a two-flop synchroniser.
- The lock-window group changes only where clk_ctrl falls, so its paths into clk_ctrl have two reference periods for setup and are checked for hold against that falling edge.
- Every cell and net delay is derated by 5%, early 0.95 and late 1.05.
- The register interface inputs have 1.6 ns (max) and 0.2 ns (min) outside, and the control outputs 1.6 ns and 0 ns, against clk_ctrl at the registers' mean clock arrival once the tree is built.
- pgood, the vwin flags, lockwin and rst_n enter through synchronisers, so no path from them is timed.
- Inputs are driven by sg13g2_buf_4 and outputs see 10 fF.

The coarse search counts codes 32, 64 and 96 from the slow end and stops at the first that reaches its target (ring
at 4.0 GHz, fb at 500 MHz). The fastest code it counts therefore lies one coarse step above a code that counted under
target, which with the coarse window's resolution of one fb edge (1.9%) means a ring under 4.08 GHz. The largest coarse
step in the logic bench's ring tables (tb/tables, vco and ilfd benches of an earlier commit, schematic) is 25.7%, from
code 64 to 96 at ff_cold, so fb stays under 4.08 GHz x 1.257 / 8 = 641 MHz at every corner. The tables' own fastest
is 596 MHz, code 96 at tt (ring 4.771 GHz). The VCO's top at ff_cold, 13.83 GHz in band 0 (vco bench, schematic),
gives 577 MHz through a locked ILFD during the band search. When the tables are made again, read the coarse step
from them again.

Held to one fb period, the count's increment missed 1.5 ns by 0.32 ns after the clock tree's timing repair (worst
of both corners, endpoint gray[9], this branch, run a of doc/notes/flow-route-time.md). With the two-period paths the
repair after the clock tree and after global routing finds no setup violation (run c).

## Flow settings

The settings are in flow/config.mk. Those that differ from the platform's defaults:

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | every stage repairs and times sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C together |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair with some margin over the final extraction |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 also binds the clock tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the SDC is read again with the tree built, so port delays count from the tree's mean arrival |
| POST_FLOORPLAN_TCL | flow/clock_root.tcl | adds the AND gate clk_ctrl_root after the divider and moves the logic's clock pins to it |
| LAYER_PARASITICS_FILE | flow/stage.tcl | the kit's layer RC, and the SDC's derates again in every stage |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | one free site on either side of every cell, so that neighbouring pins don't compete for Metal2 and pin access runs cell by cell |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | pins on the top and bottom edges (Metal2), away from the via stacks where the Metal1 rails meet the core ring |
| MAKE_TRACKS | flow/tracks.tcl | tracks on the cells' grid (0.48 um in x, 0.42 um in y) |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing may fill 30% of Metal2's tracks, 50% of Metal3's and 70% of Metal4's and Metal5's, so long runs go up and the lower layers stay free for pin access |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |

Note that with both corners in one session, OpenSTA gives the generated clock clk_ctrl the slow corner's latency up
to the divider at the fast corner too, and the fast corner's at the slow one. The slack of paths into clk_ctrl is
therefore pessimistic, and the flow repairs some hold paths that a timer with one corner loaded would pass.

## Results

The figures come from the flow's own RC extraction of the routed layout (OpenRCX, 6_final.spef), timed in the final
stage with both Liberty corners and the 5% derate. The run is `signoff sim signoff/txclk.toml flow` on commit af96ba6,
with one thread. It took 17.3 minutes of wall time and 17.1 minutes of CPU, 12.4 of them in detailed routing.

| Clock | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|
| refclk | 0.561 ns | 0.286 ns | 1.428 ns | 0.121 ns |
| clk_ctrl | 0.884 ns | 0.240 ns | 3.061 ns | 0.103 ns |
| fb | 0.208 ns | 0.436 ns | 0.986 ns | 0.181 ns |
| recovery and removal (reset) | 1.019 ns | 0.490 ns | 1.621 ns | 0.193 ns |

| Figure | Value | Specification |
|---|---|---|
| setup_slack_ns | 0.2076 ns (fb, slow, half to count[6] in one period) | at least 0 |
| hold_slack_ns | 0.1033 ns (clk_ctrl, fast, in the Gray-count synchroniser) | at least 0 |
| route_violations | 0 (no DRC violation, no antenna violation) | at most 0 |

The block holds 333 registers and 3,512 logic cells, with 157 clock buffers and inverters and 359 repair buffers, in
58,184 um2 of cells at 41% utilization.

Pin access takes 40 s in global routing and 52 s in detailed routing. The detailed router's four passes take 3.6,
3.3, 2.8 and 1.4 minutes and leave 994, 208, 109 and 0 violations, nearly all on Metal2. Earlier runs, and why
routing once took 29 minutes, are in doc/notes/flow-route-time.md.
