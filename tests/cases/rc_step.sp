* RC step response for the waveform readers
.subckt lowpass in out vss
r1 in out 1k
c1 out vss 1p
r2 in half 10k
r3 half vss 10k
.ends
v1 in 0 pwl(0 0 10p 1)
xf in out 0 lowpass
.option method=trap
.tran 50p 3n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_step.txt v(in) v(out) v(xf.half) i(v1)
.endc
.end
