# txclk calibration logic on the stock flow

export DESIGN_NAME = txclk_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(TXCLK_ROOT)/rtl/*.sv))
export SDC_FILE = $(TXCLK_ROOT)/flow/txclk_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# One free site beside every cell, so that neighbouring pins don't compete for Metal2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cells' grid, and the logic clock's root gate
export MAKE_TRACKS = $(TXCLK_ROOT)/flow/tracks.tcl
export POST_FLOORPLAN_TCL = $(TXCLK_ROOT)/flow/clock_root.tcl

# Pins on the top and bottom edges only. On the left and right edges every Metal1 rail ends in a via stack of
# Metal2 to Metal5 under the core ring, and a pin on the track beside one is hard to leave without a spacing error.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TXCLK_ROOT)/flow/post_cts.tcl
export TXCLK_SDC = $(SDC_FILE)

# Parasitics, and the SDC's derates, which each stage's own SDC loses
export LAYER_PARASITICS_FILE = $(TXCLK_ROOT)/flow/stage.tcl

# Route
export FASTROUTE_TCL = $(TXCLK_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack for each corner and clock after the final stage
export POST_FINAL_REPORT_TCL = $(TXCLK_ROOT)/flow/slack.tcl
