* Regulator bench
.include ../blocks/bias.sp
.include ../blocks/ldo.sp

.param vin=2.5
.param vdd=1.2
.param wire=1.0
.param ripple=0.05
.option method=trap
.csparam ripple={ripple}
.csparam vin_nominal={vin}

* Supplies, vin ramps over 10 us in the transient. The ramp starts from 1 mV, because at ff_cold the
* operating point with vin at exactly 0 V does not converge in the bias block's start-up kick.
vsup vin 0 dc {vin} ac 0 pwl(0 1m 10u {vin})
vcore vdd 0 dc {vdd}

* Bias block at fine code 0, the other current outputs into diode loads
xbias vin vdd 0 0 0 0 0 0 o0 o1 o2 o3 o4 o5 o6 o7 o8 ib vref vmid vlo vhi vfine ready bias
xd0 o0 o0 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd1 o1 o1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd2 o2 o2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd3 o3 o3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd4 o4 o4 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd5 o5 o5 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd6 o6 o6 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd7 o7 o7 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xd8 o8 o8 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* Regulator, with an AC test source in its reference input
vtest vref_ldo vref dc 0 ac 0
xldo vin vdd 0 ib vref_ldo vout pgood ldo

* The CML tails on vdd18 are current sinks, so a 100:1 mirror stands in for them
iload 0 load_gate dc 0
xdl load_gate load_gate 0 0 sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u
vmeter vout load_drain dc 0
xml load_drain load_gate 0 0 sg13_hv_nmos w=1000u l=0.5u ng=50 as=173p ad=173p ps=1.04m pd=1.04m
cw vout 0 {1p*wire}

.control
set num_threads=1

* Rail at no load and at full load
echo "ldo: operating point at 0 mA"
op
let tmp = v(vout)
set vout0 = "$&tmp"
let tmp = -i(vsup) * 1e6
set ivin0 = "$&tmp"
let tmp = v(pgood)
set pgood0 = "$&tmp"
echo "ldo: operating point at 20 mA"
alter iload dc=190u
op
let tmp = v(vout)
set vout20 = "$&tmp"
let tmp = i(vmeter) * 1e3
set iload20 = "$&tmp"
let tmp = -i(vsup) * 1e3
set ivin20 = "$&tmp"
echo "vout_v = $vout0"
echo "vout_v = $vout20"
echo "load_ma = $iload20"
echo "vin_current_no_load_ua = $ivin0"
echo "vin_current_full_load_ma = $ivin20"
echo "pgood_v = $pgood0"

* Loop gain from the closed-loop response to the amplifier's own reference input.
* With a resistive divider, T = bH / (1 - bH) where b = 1 / H at low frequency.
echo "ldo: loop gain at 20 mA"
alter vtest ac=1
ac dec 20 1k 1g
let h = v(vout) / v(xldo.vref_soft)
let beta = 1 / real(h[0])
let loop = beta * h / (1 - beta * h)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf20 when loop_mag=1 fall=1
meas ac ph20 find loop_phase when loop_mag=1 fall=1
let pm20 = 180 + ph20
let tmp = ugf20 / 1e6
echo "phase_margin_deg = $&pm20"
echo "crossover_full_load_mhz = $&tmp"
echo "ldo: loop gain at 0 mA"
alter iload dc=0
ac dec 20 1k 1g
let h = v(vout) / v(xldo.vref_soft)
let beta = 1 / real(h[0])
let loop = beta * h / (1 - beta * h)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf0 when loop_mag=1 fall=1
meas ac ph0 find loop_phase when loop_mag=1 fall=1
let pm0 = 180 + ph0
let tmp = ugf0 / 1e6
echo "phase_margin_deg = $&pm0"
echo "crossover_no_load_mhz = $&tmp"
alter vtest ac=0

* Supply rejection at the ripple trough
echo "ldo: PSRR at the ripple trough"
let trough = vin_nominal - ripple
alter vsup dc=$&trough
alter vsup ac=1
alter iload dc=190u
ac dec 20 100k 100meg
meas ac rip10 find vdb(vout) at=10meg
let psrr = -rip10
echo "psrr_10mhz_db = $&psrr"
alter iload dc=0
ac dec 20 100k 100meg
meas ac rip10n find vdb(vout) at=10meg
let psrr = -rip10n
echo "psrr_10mhz_no_load_db = $&psrr"
alter vsup ac=0

* Pass device at the trough, 20 mA
alter iload dc=190u
op
let vds = v(vin) - v(vout)
let margin = vds - @n.xldo.xpass.nsg13_hv_pmos[vdss]
echo "pass_vds_trough_v = $&vds"
echo "pass_saturation_margin_v = $&margin"

* Dropout at 20 mA, where the rail has fallen by 1%
echo "ldo: dropout sweep"
dc vsup 2.7 1.8 -0.005
meas dc vin_drop when v(vout)=$vout20*0.99 fall=1
meas dc vout_drop find v(vout) when v(vout)=$vout20*0.99 fall=1
let dropout = vin_drop - vout_drop
echo "dropout_v = $&dropout"
alter vsup dc=$&vin_nominal
alter iload dc=0

* Start-up with vin from 0 in 10 us at no load
echo "ldo: start-up ramp"
tran 10n 30u
meas tran vout_peak max v(vout)
meas tran vout_end find v(vout) at=30u
meas tran pgood_at when v(pgood)=0.6 rise=1
meas tran vout_at_pgood find v(vout) when v(pgood)=0.6 rise=1
let pgood_after_ramp_us = (pgood_at - 10u) * 1e6

* Largest voltage on any lv device. Each lv device has its terminals on vss, vdd or the nodes below.
* With every node inside the rails, its largest distance from either rail bounds the voltage between any two terminals.
let stress = vecmax(v(vdd))
foreach node xbias.dac_s0 xbias.dac_s1 xbias.dac_s2 xbias.dac_s3 xbias.dac_s4 xbias.dac_src xbias.fine0_n xbias.fine1_n xbias.fine2_n xbias.fine3_n xbias.fine4_n xbias.ready_n ready xldo.good_n pgood
  let high = vecmax(v($node))
  let low = vecmin(v($node))
  let apart = vecmax(abs(v(vdd) - v($node)))
  if high > stress
    let stress = high
  end
  if -low > stress
    let stress = -low
  end
  if apart > stress
    let stress = apart
  end
end
echo "lv_stress_v = $&stress"
echo "vout_peak_v = $&vout_peak"
echo "vout_settled_v = $&vout_end"
echo "pgood_after_ramp_us = $&pgood_after_ramp_us"
echo "vout_at_pgood_v = $&vout_at_pgood"
.endc
.end
