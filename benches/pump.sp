* Pump bench: PFD, charge pump, loop filter and window comparators
.include ../blocks/pfd.sp
.include ../blocks/cpump.sp
.include ../blocks/lpf.sp
.include ../blocks/vwin.sp

.param vdd=1.2
.param vin=2.5
.param wire=1
.param phase=0
.param code0=1
.param code1=1
.param code2=0
.param pre=0
.param tpre=10n

* Supplies, the pump on its own rail to read its current
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vin vin 0 {vin}

* Bias stand-in: 20 uA outputs of an hv PMOS mirror on vin, as in the bias block
ibref bpg 0 20u
xbpd bpg bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm1 ib bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm2 ibw bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm3 ibdc bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm4 ibwdc bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm5 ibdn bpg vin vin sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_ib ib 0 {30f*wire}
cw_ibw ibw 0 {30f*wire}

* Levels from the bias block
vmid vmid 0 0.575
vlo vlo 0 0.38
vhi vhi 0 0.77

* Reference and feedback clocks, 500 MHz through 50 ohm with 60 ps edges
vref refs 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)
vfb fbs 0 pulse(0 {vdd} {1n+phase} 60p 60p 940p 2n)
rref refs ref 50
rfb fbs fb 50

* Pump controls
vq0 icp0 0 {code0*vdd}
vq1 icp1 0 {code1*vdd}
vq2 icp2 0 {code2*vdd}
* Preset, released at tpre when pre=1
vpre preset 0 pulse({pre*vdd} 0 {tpre} 60p 60p 1 2)

* Loop under test, the pump output sensed into the filter
xpfd vdd 0 ref fb up upb dn dnb lockwin pfd
xcp vddcp 0 ib up upb dn dnb icp0 icp1 icp2 preset vmid cpout cpump
vsense cpout vcp 0
xlpf vcp vtune 0 lpf
xwin vdd 0 ibw vtune vlo vhi low high vwin
* Logic inputs on the flags
xlo lobuf low vdd 0 sg13g2_inv_1
xhi hibuf high vdd 0 sg13g2_inv_1
xlw lwbuf lockwin vdd 0 sg13g2_inv_1

* Pump copies for the static currents, one with up on and one with dn on, out forced
vdcq0 dcq0 0 {vdd}
vdcq1 dcq1 0 {vdd}
vdcq2 dcq2 0 0
vforce dcout 0 0.575
vfu dcout dcoutu 0
vfd dcout dcoutd 0
xcpup vdd 0 ibdc vdd 0 0 vdd dcq0 dcq1 dcq2 0 vmid dcoutu cpump
xcpdn vdd 0 ibdn 0 vdd vdd 0 dcq0 dcq1 dcq2 0 vmid dcoutd cpump

* Comparator copy, stepped across both thresholds
vstep wstep 0 pwl(0 0.575 3n 0.575 4n 0.30 12n 0.30 13n 0.575 18n 0.575 19n 0.85 28n 0.85 29n 0.575)
xwdc vdd 0 ibwdc wstep vlo vhi wlow whigh vwin
xwlo wlobuf wlow vdd 0 sg13g2_inv_1
xwhi whibuf whigh vdd 0 sg13g2_inv_1

* Start the matching loops near their operating point to help the operating point converge
.nodeset v(xcp.vbp)=0.7 v(xcpup.vbp)=0.7 v(xcpdn.vbp)=0.7 v(xcp.rep)=0.575 v(xcp.dump)=0.575

.ic v(vcp)=0.575 v(vtune)=0.575 v(xlpf.nz)=0.575 v(xcp.dump)=0.575 v(cpout)=0.575

.option method=trap
.control
set num_threads=1
let dcv = vector(3)
let dcv[0] = 0.30
let dcv[1] = 0.575
let dcv[2] = 0.85

* Static up and down currents at three output voltages and three codes
echo "pump: static currents"
let vsup = @vdd[dc]
set worst = 0
foreach code 0 3 7
  if $code = 0
    alter vdcq0 0
    alter vdcq1 0
    alter vdcq2 0
  end
  if $code = 3
    alter vdcq0 $&vsup
    alter vdcq1 $&vsup
    alter vdcq2 0
  end
  if $code = 7
    alter vdcq0 $&vsup
    alter vdcq1 $&vsup
    alter vdcq2 $&vsup
  end
  dc vforce 0.30 0.85 0.275
  let iup = -1e6*i(vfu)
  let idn = 1e6*i(vfd)
  let k = 0
  while k < 3
    let u = iup[k]
    let d = idn[k]
    let m = 200*(u-d)/(u+d)
    let vv = dcv[k]
    echo "code $code vout $&vv: icp_up_ua = $&u icp_dn_ua = $&d match_pct = $&m"
    let prev = $worst
    if abs(m) > prev
      let am = abs(m)
      set worst = "$&am"
    end
    let k = k + 1
  end
end
echo "worst_match_pct = $worst"

* Comparator thresholds, slow sweep
echo "pump: window comparator thresholds"
dc vstep 0.2 1.0 0.002
meas dc vwin_lo_v find v(wstep) when v(wlow)=0.6 fall=last
meas dc vwin_hi_v find v(wstep) when v(whigh)=0.6 rise=last

* Loop in lock at the set phase offset
echo "pump: transient, 40 ns"
tran 40p 40n
meas tran reset_ps trig v(up) val=0.6 rise=10 targ v(up) val=0.6 fall=10
meas tran dn_width_ps trig v(dn) val=0.6 rise=10 targ v(dn) val=0.6 fall=10
meas tran qnet integ i(vsense) from=20n to=40n
meas tran icp_supply_ua avg i(vddcp) from=20n to=40n
meas tran lockwin_avg avg v(lockwin) from=20n to=40n
meas tran vcp_drift_mv find v(vcp) at=39.9n
meas tran tlo_set trig v(wstep) val=0.44 fall=1 targ v(wlow) val=0.6 rise=1
meas tran tlo_clear trig v(wstep) val=0.44 rise=1 targ v(wlow) val=0.6 fall=1
meas tran thi_set trig v(wstep) val=0.71 rise=1 targ v(whigh) val=0.6 rise=1
meas tran thi_clear trig v(wstep) val=0.71 fall=1 targ v(whigh) val=0.6 fall=1
meas tran vbp_min min v(xcp.vbp) from=2n to=40n
meas tran out_max max v(cpout)
meas tran out_min min v(cpout)

let reset_ps = 1e12*reset_ps
let dn_width_ps = 1e12*dn_width_ps
let qnet_fc = 1e15*qnet/10
let icp_supply_ua = -1e6*icp_supply_ua
let vcp_drift_mv = 1e3*(vcp_drift_mv - 0.575)
let vwin_settle_ns = 1e9*max(max(tlo_set, tlo_clear), max(thi_set, thi_clear))
echo "reset_ps = $&reset_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "qnet_fc_per_cycle = $&qnet_fc"
echo "icp_supply_ua = $&icp_supply_ua"
echo "lockwin_avg_v = $&lockwin_avg"
echo "vcp_drift_mv = $&vcp_drift_mv"
echo "vwin_settle_ns = $&vwin_settle_ns"

* Net charge at the lowest and highest codes
let qabs = abs(qnet_fc)
set qworst = "$&qabs"
foreach code 0 7
  if $code = 0
    alter vq0 0
    alter vq1 0
    alter vq2 0
  end
  if $code = 7
    alter vq0 $&vsup
    alter vq1 $&vsup
    alter vq2 $&vsup
  end
  echo "pump: transient at code $code"
  tran 40p 40n
  meas tran qnet integ i(vsense) from=20n to=40n
  let qcode = 1e15*qnet/10
  echo "qnet_fc_code$code = $&qcode"
  let prev = $qworst
  if abs(qcode) > prev
    let qabs = abs(qcode)
    set qworst = "$&qabs"
  end
end
echo "net_charge_fc = $qworst"

* Preset release at code 7
echo "pump: preset release at 10 ns, code 7"
alterparam pre=1
reset
alter vq0 $&vsup
alter vq1 $&vsup
alter vq2 $&vsup
tran 40p 20n
meas tran vcp_held find v(vcp) at=9.9n
meas tran vcp_rel_max max v(vcp) from=10n to=20n
meas tran vcp_rel_min min v(vcp) from=10n to=20n
let preset_jump_mv = 1e3*max(vcp_rel_max - vcp_held, vcp_held - vcp_rel_min)
echo "preset_jump_mv = $&preset_jump_mv"
.endc
.end
