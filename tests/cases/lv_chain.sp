* Inverter pair on two rails for the lv stress check
.subckt inverter in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
.subckt chain in out vlow vhigh vss
xa in mid vlow vss inverter
xb mid out vhigh vss inverter
.ends
vlow vlow 0 1.0
vhigh vhigh 0 1.4
vin in 0 pulse(0 1.0 100p 50p 50p 400p 1n)
xtop in out vlow vhigh 0 chain
cload out 0 2f
.option method=trap
.tran 20p 1n 0 20p
.control
run
set filetype=ascii
write lv_chain.raw v(in) v(out) v(vlow) v(vhigh) v(xtop.mid)
.endc
.end
