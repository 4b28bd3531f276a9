# Gate at the root of the logic clock

# Drive the logic clock's registers from a gate after the divider. The tree builder crashes on a generated clock
# that sits on the divider's own output, and skips a net that a buffer already drives, so the gate is an AND with
# both inputs on the divider's output.
set block [ord::get_db_block]
set divider_net [[[$block findInst {divider\[1\]$_DFF_PN0_}] findITerm Q] getNet]
set tree_net [odb::dbNet_create $block clk_ctrl_tree]
set root [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_and2_2] clk_ctrl_root]
[$root findITerm A] connect $divider_net
[$root findITerm B] connect $divider_net
[$root findITerm X] connect $tree_net

# Move the register clock pins onto the gate's output
set moved 0
foreach iterm [$divider_net getITerms] {
  if {[$iterm isInputSignal] && [[$iterm getMTerm] getName] eq "CLK"} {
    $iterm disconnect
    $iterm connect $tree_net
    incr moved
  }
}
puts "Logic clock: $moved register clock pins moved to the root gate"

# Reread the constraints, which put the logic clock on the gate once it exists
source $::env(TXCLK_SDC)
