# Parasitics and derates for every stage

source $::env(PLATFORM_DIR)/setRC.tcl

# Reapply the SDC's derates, which write_sdc leaves out of each stage's constraints
set sdc_channel [open $::env(TXCLK_SDC)]
foreach line [split [read $sdc_channel] "\n"] {
  if {[string match "set_timing_derate *" $line]} { eval $line }
}
close $sdc_channel
