# Derate in the flow's later stages

## Failure

The SDC's 5% derate reached only the synthesis step. The SDC that each stage writes for the next (write_sdc) holds no set_timing_derate line, so every stage from the floorplan on, and the final report, timed without a derate.

## Cause

OpenSTA's write_sdc leaves derates out, and the flow reads the previous stage's written SDC, not the original.

## Fix

flow/stage.tcl, which the flow sources after it reads each stage's SDC (LAYER_PARASITICS_FILE), loads the kit's layer RC and then applies the set_timing_derate lines of flow/txclk_logic.sdc again.
