* PFD bench: device stress, reset pulse and lock window over phase offsets
.include ../blocks/pfd.sp
.include ../blocks/cpump.sp

.param vdd=1.2
.param wire=1
.param phase=0

* Supplies
vdd vdd 0 {vdd}

* Pump bias, 20 uA as from the bias block
iib vdd ib 20u

* Reference and feedback clocks, 500 MHz through 50 ohm with 60 ps edges
vref refs 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)
vfb fbs 0 pulse(0 {vdd} {1n+phase} 60p 60p 940p 2n)
rref refs ref 50
rfb fbs fb 50

* PFD under test, loaded by the pump at code 3 with its output held at mid-rail
xpfd vdd 0 ref fb up upb dn dnb lockwin pfd
vmid vmid 0 0.575
xcp vdd 0 ib up upb dn dnb vdd vdd 0 0 vmid vmid cpump
xlw lwbuf lockwin vdd 0 sg13g2_inv_1

* Start with both flip-flops clear, so that the first edge of either clock counts
* The operating point otherwise leaves the reset loop at mid-rail, and the first edge
* sets both flip-flops at once.
.nodeset v(xcp.vbp)=0.7 v(xcp.rep)=0.575 v(xcp.dump)=0.575
.ic v(xcp.dump)=0.575 v(xpfd.qup)=0 v(xpfd.qdn)=0

.option method=trap
.control
set num_threads=1

* Run each offset and keep its waveforms for the stress script
* Time each pulse from its first edge after 6 ns
* The up and dn widths at zero offset are the reset pulse plus the flip-flops' own spread
foreach offset -800p -600p -400p -200p -150p -120p -100p -60p 0 60p 100p 120p 150p 200p 400p 600p 800p
  alterparam phase=$offset
  reset
  echo "pfd: offset $offset"
  tran 2p 12n
  meas tran t_rst when v(xpfd.rstb)=0.6 fall=1 td=6n
  meas tran t_up when v(up)=0.6 rise=1 td=6n
  meas tran t_dn when v(dn)=0.6 rise=1 td=6n
  meas tran t_ref when v(ref)=0.6 rise=1 td=6n
  meas tran t_fb when v(fb)=0.6 rise=1 td=6n
  meas tran t_rst_end when v(xpfd.rstb)=0.6 rise=1 td=$&t_rst
  meas tran t_up_end when v(up)=0.6 fall=1 td=$&t_up
  meas tran t_dn_end when v(dn)=0.6 fall=1 td=$&t_dn
  meas tran t_ref_up when v(up)=0.6 rise=1 td=$&t_ref
  meas tran t_fb_dn when v(dn)=0.6 rise=1 td=$&t_fb
  meas tran lockwin_v find v(lockwin) at=11.9n
  let rst_ps = 1e12*(t_rst_end - t_rst)
  let up_ps = 1e12*(t_up_end - t_up)
  let dn_ps = 1e12*(t_dn_end - t_dn)
  let ref_up_ps = 1e12*(t_ref_up - t_ref)
  let fb_dn_ps = 1e12*(t_fb_dn - t_fb)
  echo "offset $offset: reset_ps = $&rst_ps up_ps = $&up_ps dn_ps = $&dn_ps ref_up_ps = $&ref_up_ps fb_dn_ps = $&fb_dn_ps lockwin_v = $&lockwin_v"
  write pfd_{$offset}.raw
end
.endc
.end
