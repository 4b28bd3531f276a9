# Settling run over its limit at tt and ff_cold with the table's pump code

## Failure

The settle bench gives 26.99 ps at tt and 29.13 ps at ff_cold against the 25 ps row, and 15.90 ps at ss_hot (largest
error over the last 50 reference cycles, behavioural VCO and dividers fitted at the corner, every other block as
transistors, CI run of commit d3ab6ea). Before the pump-code table it gave 8.78, 20.83 and 5.83 ps with code 0 and the
2.5 ns gain.

## Cause

The table applies code 2 (about 121 uA) in every band, so the loop's bandwidth is 3.1 to 3.9 MHz at the lock points,
against about 4.3 to 5.2 MHz with code 0 at 140 uA and the 2.5 ns gain. The step of 200 ps takes longer to settle, and
the transistors' pump settles later than the model after a large step because its dump amplifier cannot sink the
steering current (doc/notes/settle-dump-amplifier.md). The largest error over the last 50 cycles is the tail of the
step at the start of that window: the error at the end is 1.6 ps at tt and -9.1 ps at ff_cold, and the model agrees
within 16.72, 13.19 and 16.06% at tt, ss_hot and ff_cold.

## Fix

The pump's dump amplifier now follows the output at the steering current of the step
(doc/notes/settle-dump-amplifier.md). With it the settle bench gives 13.164 ps at tt, 20.100 ps at ff_cold and
21.528 ps at ss_hot, with the model within 9.96, 9.95 and 6.41% (this branch, same bench and run length). At ss_hot
the error still stands at +16.9 ps at the end, against 15.90 ps over the last 50 cycles before. The pump code is
unchanged.
