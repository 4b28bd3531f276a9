# txclk calibration logic constraints

current_design txclk_logic
source /opt/signoff/sdc.tcl

# Reference, and the logic clock that divides it by four
create_clock -name refclk -period 2.0 [get_ports refclk]

# The logic clock sits on the divider's output until the flow adds its root gate after the floorplan
set logic_clock_root [get_pins -quiet clk_ctrl_root*/X]
if {![llength $logic_clock_root]} { set logic_clock_root [get_pins {divider\[1\]$_DFF_PN0_/Q}] }
create_generated_clock -name clk_ctrl -source [get_ports refclk] -divide_by 4 $logic_clock_root

# Feedback count, on the falling edge of fb
# fb runs fastest while the coarse trim search counts the first coarse code at or above target. That code lies one
# coarse step, at most 22.1% in the logic bench's ring tables of the drawn ILFD, above a code that counted under target
# (4.08 GHz with the window's one count), so fb stays under 623 MHz at every corner. The tables' own worst is 548 MHz
# (code 96 at tt), and the VCO's top at ff_cold gives 575 MHz through a locked ILFD. 1.5 ns (667 MHz) leaves 7% over
# the bound.
create_clock -name fb -period 1.5 [get_ports fb]

# The count and its Gray copy load only on the fb edges where half is high, every other edge, so a path from one count
# bit into another register of the count gets two fb periods for setup, and hold stays on the launch edge. A
# register's path to itself keeps one period, because the edge after a load must hold the new value. gray[10] equals
# count[9], so synthesis keeps one register of the two, either name. The Gray code's lowest bit (parity) loads on the
# other edges from itself alone, and keeps one period.
set count_registers [get_cells -quiet {fb_count.count* fb_count.gray\[10\]$_DFFE_NN0P_}]
set load_registers [get_cells {fb_count.count* fb_count.gray*}]
foreach register $count_registers {
  set others [lsearch -all -inline -not -exact $load_registers $register]
  set_multicycle_path 2 -setup -from $register -to $others
  set_multicycle_path 1 -hold -from $register -to $others
}

# The Gray count crosses into clk_ctrl through a two-flop synchroniser
set_clock_groups -asynchronous -group {refclk clk_ctrl} -group {fb}

# The lock-window group loads only on the reference edge where clk_ctrl falls (divider at 3), two reference
# periods from the logic's rising edges on either side. Its paths into clk_ctrl get two reference periods for
# setup, and hold is checked against that falling edge, which a hold multiplier of 3 reference periods gives.
set lockwin_registers [get_cells {lockwin_group*}]
set_multicycle_path 2 -setup -start -from $lockwin_registers -to [get_clocks clk_ctrl]
set_multicycle_path 3 -hold -start -from $lockwin_registers -to [get_clocks clk_ctrl]

# Derate every cell and net by 5% either way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register interface and control outputs, a fifth of the logic period outside
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set control_outputs [get_ports {reg_rdata[*] lock band[*] trim[*] icp[*] vco_en preset}]
set outside [at_mean_arrival clk_ctrl]
set_input_delay {*}$outside -max 1.6 $register_inputs
set_input_delay {*}$outside -min 0.2 $register_inputs
set_output_delay {*}$outside -max 1.6 $control_outputs
set_output_delay {*}$outside -min 0.0 $control_outputs

# Analog flags, lockwin and the reset enter through two-flop synchronisers, so no path from them is timed
set_false_path -from [get_ports {pgood vwin_low vwin_high vwin_outer_low vwin_outer_high lockwin rst_n}]
