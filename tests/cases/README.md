# Test cases

The decks here are the inputs of the measurement tests. The test session copies them to a scratch folder and runs
ngspice on them, so every waveform that the tests read is written fresh by the simulator and none is kept here.

| Deck | Written from it | Known answer |
|---|---|---|
| rc_step.sp | rc_step.raw (binary), rc_step_ascii.raw, and rc_step.txt by its `wrdata` line | v(out) follows 1 - exp(-t / 1 ns), v(xf.half) settles at 0.5 V |
| lv_chain.sp | lv_chain.raw, run with the kit's typical MOS models | the second inverter, on the 1.4 V rail, holds the largest terminal voltage |
| flow/slack.rpt | read as it is, and with its paths reordered, removed or altered by the tests | short made-up path report in the format of the flow's final slack report; worst setup 0.1157 ns (fb, slow), worst hold 0.0834 ns (clk_ctrl, fast) |
| flow/route_clean.log, route_clean_drc.rpt | read as they are | made-up detailed router log and its empty report: no violation left, no antenna violation after repair |
| flow/route_short.log, route_short_drc.rpt | read as they are | made-up router log and report with two violations left and one antenna net violation |
