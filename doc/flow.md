# Stock flow

The calibration logic (top module `txclk_logic`, rtl/) is placed and routed by the kit's stock OpenROAD flow, the
OpenROAD-flow-scripts installation at `$FLOW_HOME` with its ihp-sg13g2 platform. `flow/run.py` runs every stage from
synthesis (Yosys with its built-in `read_slang`) to the final report, then reads the slack and the routing
violations. Nothing of the flow is copied into the project. It writes only to its own work folder.

You run it with

    make flow

which works in build/flow/. It prints each clock's worst setup and hold slack at both corners as it goes, and ends on
three figures. It is not yet a bench of signoff/txclk.toml, so CI does not run it: its detailed routing takes about
half an hour, and the three rows stand on signoff/pending with the figures below until that time is cut.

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
| fb | port fb | 2.0 ns | feedback counter, on the falling edge |

- refclk and clk_ctrl are asynchronous to fb. The Gray count crosses through a two-flop synchroniser.
- The lock-window group changes only where clk_ctrl falls, so its paths into clk_ctrl have two reference periods for setup and are checked for hold against that falling edge.
- Every cell and net delay is derated by 5%, early 0.95 and late 1.05.
- The register interface inputs have 1.6 ns (max) and 0.2 ns (min) outside, and the control outputs 1.6 ns and 0 ns, against clk_ctrl at the registers' mean clock arrival once the tree is built.
- pgood, the vwin flags, lockwin and rst_n enter through synchronisers, so no path from them is timed.
- Inputs are driven by sg13g2_buf_4 and outputs see 10 fF.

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
| MAKE_TRACKS, FASTROUTE_TCL | flow/tracks.tcl, flow/fastroute.tcl | tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a layer adjustment of 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |

Note that with both corners in one session, OpenSTA gives the generated clock clk_ctrl the slow corner's latency up
to the divider at the fast corner too, and the fast corner's at the slow one. The slack of paths into clk_ctrl is
therefore pessimistic, and the flow repairs some hold paths that a timer with one corner loaded would pass.

## Results

The figures come from the flow's own RC extraction of the routed layout (OpenRCX, 6_final.spef), timed in the final
stage with both Liberty corners and the 5% derate. The run is `signoff sim signoff/txclk.toml flow` on commit 0ba44af,
with one thread. It took 34.6 minutes of wall time and 34.2 minutes of CPU, most of it in detailed routing (29 minutes).

| Clock | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
|---|---|---|---|---|
| refclk | 0.675 ns | 0.277 ns | 1.474 ns | 0.116 ns |
| clk_ctrl | 0.806 ns | 0.257 ns | 3.015 ns | 0.109 ns |
| fb | 0.162 ns | 0.429 ns | 1.265 ns | 0.178 ns |
| recovery and removal (reset) | 1.025 ns | 0.448 ns | 1.622 ns | 0.177 ns |

| Figure | Value | Specification |
|---|---|---|
| setup_slack_ns | 0.1615 ns (fb, slow) | at least 0 |
| hold_slack_ns | 0.1094 ns (clk_ctrl, fast) | at least 0 |
| route_violations | 0 (no DRC violation, no antenna violation) | at most 0 |

The block holds 333 registers and 3,512 logic cells, with 148 clock buffers and inverters and 376 repair buffers, in
58,266 um2 of cells at 41% utilization.

The detailed router leaves one Metal3 spacing violation after its fourth pass, between the fb input pin on the left
edge and a VDD shape of the power grid, and clears it only in the 21st pass. The first three passes take most of
its time.
