* Bias block bench
.include ../blocks/bias.sp

.param vin=2.5
.param vdd=1.2
.param wire=1.0
.option method=trap

* Supplies, vin ramps over 10 us in the transient
vsup vin 0 dc {vin} pwl(0 0 10u {vin})
vcore vdd 0 dc {vdd}

* Fine code from the logic
vf0 f0 0 dc 0
vf1 f1 0 dc 0
vf2 f2 0 dc 0
vf3 f3 0 dc 0
vf4 f4 0 dc 0

xbias vin vdd 0 f0 f1 f2 f3 f4 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 vref vmid vlo vhi vfine ready bias

* Current outputs into a held node, through ammeters
vm0 o0 load 0
vm1 o1 load 0
vm2 o2 load 0
vm3 o3 load 0
vm4 o4 load 0
vm5 o5 load 0
vm6 o6 load 0
vm7 o7 load 0
vm8 o8 load 0
vm9 o9 load 0
vload load 0 dc 0.5

* Pump preset switch and loop filter
vpre preset 0 dc 0 pwl(0 0 15u 0 15.06u {vdd})
xsw vmid preset vcp 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11u pd=11u
xr1 vcp c1 0 rppd w=2u l=45.6u
xc1 c1 0 cap_cmim w=200u l=200u
xc2 vcp 0 cap_cmim w=25.8u l=25.8u
xr3 vcp vtune 0 rppd w=1u l=7.6u
xc3 vtune 0 cap_cmim w=25.8u l=25.8u

* Varactor gates on vfine, comparator gates on vlo and vhi, wiring
xc4 vfine 0 cap_cmim w=18u l=18u
cw1 vfine 0 {20f*wire}
cw2 vlo 0 {10f*wire}
cw3 vhi 0 {10f*wire}
cw4 vref 0 {10f*wire}
cw5 vmid 0 {30f*wire}

.control
set num_threads=1

* Outputs at 0.5 V, code 0
echo "bias: operating point, outputs at 0.5 V, code 0"
op
* Keep the outputs apart, the ILFD's has a PTAT share
let ilow = vector(9)
let ilow[0] = i(vm0)
let ilow[1] = i(vm2)
let ilow[2] = i(vm3)
let ilow[3] = i(vm4)
let ilow[4] = i(vm5)
let ilow[5] = i(vm6)
let ilow[6] = i(vm7)
let ilow[7] = i(vm8)
let ilow[8] = i(vm9)
let tmp = i(vm1)*1e6
set ib_ilfd_low = "$&tmp"
let tmp = i(vm0)*1e6
set ib_vco = "$&tmp"
let tmp = i(vm2)*1e6
set ib_div1 = "$&tmp"
let tmp = i(vm3)*1e6
set ib_div2 = "$&tmp"
let tmp = i(vm4)*1e6
set ib_div3 = "$&tmp"
let tmp = i(vm5)*1e6
set ib_c2c = "$&tmp"
let tmp = i(vm6)*1e6
set ib_cp = "$&tmp"
let tmp = i(vm7)*1e6
set ib_vwin = "$&tmp"
let tmp = i(vm8)*1e6
set ib_buf = "$&tmp"
let tmp = i(vm9)*1e6
set ib_ldo = "$&tmp"
let tmp = mean(ilow)*1e6
set ib_low = "$&tmp"
let tmp = vecmin(ilow)*1e6
set ib_low_min = "$&tmp"
let tmp = vecmax(ilow)*1e6
set ib_low_max = "$&tmp"
let tmp = -i(vsup)*1e6
set ivin = "$&tmp"
let tmp = -i(vcore)*1e6
set ivdd = "$&tmp"
let tmp = v(vref)
set vref0 = "$&tmp"
let tmp = v(vmid)
set vmid0 = "$&tmp"
let tmp = v(vlo)
set vlo0 = "$&tmp"
let tmp = v(vhi)
set vhi0 = "$&tmp"
let tmp = v(vfine)
set vfine0 = "$&tmp"
let tmp = v(ready)
set ready0 = "$&tmp"
let tmp = v(vin)
set vin_full = "$&tmp"

* Outputs at 1.5 V
echo "bias: outputs at 1.5 V"
alter vload dc=1.5
op
let ihigh = vector(9)
let ihigh[0] = i(vm0)
let ihigh[1] = i(vm2)
let ihigh[2] = i(vm3)
let ihigh[3] = i(vm4)
let ihigh[4] = i(vm5)
let ihigh[5] = i(vm6)
let ihigh[6] = i(vm7)
let ihigh[7] = i(vm8)
let ihigh[8] = i(vm9)
let tmp = i(vm1)*1e6
set ib_ilfd_high = "$&tmp"
let tmp = mean(ihigh)*1e6
set ib_high = "$&tmp"
let tmp = vecmin(ihigh)*1e6
set ib_high_min = "$&tmp"
let tmp = vecmax(ihigh)*1e6
set ib_high_max = "$&tmp"
alter vload dc=0.5

* Fine codes 31, 16 and 15
echo "bias: fine code 31"
alter vf0 dc=$&vdd
alter vf1 dc=$&vdd
alter vf2 dc=$&vdd
alter vf3 dc=$&vdd
alter vf4 dc=$&vdd
op
let tmp = v(vfine)
set vfine31 = "$&tmp"
echo "bias: fine code 16"
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
op
let tmp = v(vfine)
set vfine16 = "$&tmp"
alter vf4 dc=0
echo "bias: fine code 15"
alter vf0 dc=$&vdd
alter vf1 dc=$&vdd
alter vf2 dc=$&vdd
alter vf3 dc=$&vdd
op
let tmp = v(vfine)
set vfine15 = "$&tmp"
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0

* Report the static figures
let imin = $ib_low_min
let imin2 = $ib_high_min
let imax = $ib_low_max
let imax2 = $ib_high_max
if imin2 < imin
  let imin = imin2
end
if imax2 > imax
  let imax = imax2
end
let spread = (imax - imin) / (($ib_low + $ib_high) / 2) * 100
let lsb = ($vfine31 - $vfine0) / 31 * 1000
let err16 = ($vfine16 - ($vfine0 + 16 * ($vfine31 - $vfine0) / 31)) * 1000
echo "ib_at_0v5_ua = $ib_low"
echo "ib_at_1v5_ua = $ib_high"
echo "ib_spread_pct = $&spread"
echo "ib_vco_ua = $ib_vco"
echo "ib_div1_ua = $ib_div1"
echo "ib_div2_ua = $ib_div2"
echo "ib_div3_ua = $ib_div3"
echo "ib_c2c_ua = $ib_c2c"
echo "ib_cp_ua = $ib_cp"
echo "ib_vwin_ua = $ib_vwin"
echo "ib_buf_ua = $ib_buf"
echo "ib_ldo_ua = $ib_ldo"
echo "ib_ilfd_at_0v5_ua = $ib_ilfd_low"
echo "ib_ilfd_at_1v5_ua = $ib_ilfd_high"
echo "vref_v = $vref0"
echo "vmid_v = $vmid0"
echo "vlo_v = $vlo0"
echo "vhi_v = $vhi0"
echo "vfine_code0_v = $vfine0"
echo "vfine_code31_v = $vfine31"
let dnl = ($vfine16 - $vfine15) / (($vfine31 - $vfine0) / 31) - 1
echo "vfine_lsb_mv = $&lsb"
echo "vfine_code16_error_mv = $&err16"
echo "vfine_dnl_15_16_lsb = $&dnl"
echo "ready_v = $ready0"
echo "ivin_ua = $ivin"
echo "ivdd_ua = $ivdd"

* Cold start, vin stepped in 100 ns as the rail_start deck does. vref carries only its wiring here, while at the
* top level the regulator's soft-start filter loads it and hides a short overshoot of the core current.
echo "bias: cold start"
alter @vsup[pwl] = [ 0 0 100n $vin_full ]
tran 5n 3u
meas tran step_ready_first when v(ready)=0.6 rise=1
meas tran step_ready_last when v(ready)=0.6 rise=last
meas tran step_vref_peak max v(vref)
meas tran step_vref_end find v(vref) at=2.99u
let ready_first_us = step_ready_first * 1e6
let ready_last_us = step_ready_last * 1e6
let overshoot_mv = (step_vref_peak - step_vref_end) * 1000
echo "ready_after_cold_start_us = $&ready_last_us"
echo "ready_first_after_cold_start_us = $&ready_first_us"
echo "vref_cold_start_overshoot_mv = $&overshoot_mv"
echo "vref_cold_start_end_v = $&step_vref_end"
alter @vsup[pwl] = [ 0 0 10u $vin_full ]

* Start-up ramp, then the pump preset at 15 us
echo "bias: start-up ramp and preset transient"
tran 5n 20u
meas tran ready_at when v(ready)=0.6 rise=1
meas tran vref_end find v(vref) at=14.9u
meas tran vmid_end find v(vmid) at=14.9u
meas tran vmid_dip min v(vmid) from=15u to=20u
meas tran vcp_settle when v(vcp)=vmid_end-0.01 rise=1 from=15u
meas tran c1_at_1us find v(c1) at=16.06u
meas tran vref_peak max v(vref) from=0 to=15u
meas tran vfine_peak max v(vfine) from=0 to=15u
let ready_after_ramp_us = (ready_at - 10u) * 1e6
let vref_error_mv = (vref_end - $vref0) * 1000
let vmid_droop_mv = (vmid_end - vmid_dip) * 1000
let vcp_settle_ns = (vcp_settle - 15.03u) * 1e9
let c1_error_pct = (vmid_end - c1_at_1us) / vmid_end * 100
echo "ready_after_ramp_us = $&ready_after_ramp_us"
echo "vref_after_ramp_error_mv = $&vref_error_mv"
echo "vmid_droop_mv = $&vmid_droop_mv"
echo "vcp_settle_ns = $&vcp_settle_ns"
echo "c1_error_after_1us_pct = $&c1_error_pct"
echo "vref_peak_v = $&vref_peak"
echo "vfine_peak_v = $&vfine_peak"
* ILFD output and the core's at both ends of the temperature range, last because it leaves temp changed
echo "bias: outputs at 0.5 V, -40 C and 125 C"
set temp = -40
op
let tmp = i(vm1)*1e6
echo "ib_ilfd_m40c_ua = $&tmp"
let tmp = i(vm0)*1e6
echo "ib_vco_m40c_ua = $&tmp"
set temp = 125
op
let tmp = i(vm1)*1e6
echo "ib_ilfd_125c_ua = $&tmp"
let tmp = i(vm0)*1e6
echo "ib_vco_125c_ua = $&tmp"
.endc
.end
