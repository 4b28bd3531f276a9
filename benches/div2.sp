* div2 chain and cml2cmos bench
.include ../blocks/div2.sp
.include ../blocks/cml2cmos.sp
.include ../blocks/bias.sp

.param fin=4g
.param vsrc=0.21
.param vdd=1.2
.param vin=2.5
.param wire=1.0

* separate supplies so each block's current can be read
vdd_div vdd_div 0 {vdd}
vdd_c2c vdd_c2c 0 {vdd}
vdd_load vdd_load 0 {vdd}

* bias block, with the outputs that no block here takes sunk in diodes as a block would
vvin vin 0 {vin}
vdd_bias vdd_bias 0 {vdd}
xbias vin vdd_bias 0 0 0 0 0 0 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo vref vmid vlo vhi vfine ready bias
xsink_ib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_ilfd ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_vwin ib_vwin ib_vwin 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_ldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=0.5u
* Start the operating point from the bandgap core's running levels
.nodeset v(xbias.core_a)=0.8 v(xbias.core_b)=0.8 v(xbias.amp_out)=0.74 v(xbias.kick)=0

* ILFD output stand-in with a 500 Ohm ring load, 100 fF MIM coupling and rppd bias near vdd - 0.25 V
v_ring_p ring_p ring_cm sin(0 {vsrc/2} {fin})
v_ring_n ring_n ring_cm sin(0 {-vsrc/2} {fin})
v_ring_cm ring_cm 0 0
xr_ring_p ring_p drive_p 0 rppd w=1u l=1.9u
xr_ring_n ring_n drive_n 0 rppd w=1u l=1.9u
xc_ilfd_p drive_p in_p cap_cmim w=8.16u l=8.16u
xc_ilfd_n drive_n in_n cap_cmim w=8.16u l=8.16u
xr_ilfd_top vdd_div ilfd_bias 0 rppd w=0.5u l=10u
xr_ilfd_bottom ilfd_bias 0 0 rppd w=0.5u l=38u
xr_ilfd_p in_p ilfd_bias 0 rppd w=0.5u l=38u
xr_ilfd_n in_n ilfd_bias 0 rppd w=0.5u l=38u
cw_in_p in_p 0 {5f*wire}
cw_in_n in_n 0 {5f*wire}

* divider chain
xdiv1 vdd_div 0 ib_div1 in_p in_n d1_p d1_n div2
xdiv2 vdd_div 0 ib_div2 d1_p d1_n d2_p d2_n div2
xdiv3 vdd_div 0 ib_div3 d2_p d2_n d3_p d3_n div2
cw_d1_p d1_p 0 {8f*wire}
cw_d1_n d1_n 0 {8f*wire}
cw_d2_p d2_p 0 {8f*wire}
cw_d2_n d2_n 0 {8f*wire}
cw_d3_p d3_p 0 {8f*wire}
cw_d3_n d3_n 0 {8f*wire}

* converter and the pfd's fb flip-flop as its load
xc2c vdd_c2c 0 ib_c2c d3_p d3_n fb cml2cmos
cw_fb fb 0 {15f*wire}
xload q q_n fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1

* break the symmetric latch state so every divider starts
.ic v(xdiv1.master_p)=1.2 v(xdiv1.master_n)=0.8 v(xdiv2.master_p)=1.2 v(xdiv2.master_n)=0.8 v(xdiv3.master_p)=1.2 v(xdiv3.master_n)=0.8

.option method=trap noinit
.control
set num_threads=1

* nominal run, measured after the coupling networks settle
echo "div2 bench: nominal run at 4 GHz"
let fnom = 4e9
let tstep = 1/fnom/50
tran $&tstep 54n 0 $&tstep
let vin_diff = v(in_p) - v(in_n)
let d1_diff = v(d1_p) - v(d1_n)
let d3_diff = v(d3_p) - v(d3_n)
meas tran vin_pp pp vin_diff from=44n to=52n
meas tran d1_pp pp d1_diff from=44n to=52n
meas tran d3_pp pp d3_diff from=44n to=52n
meas tran d1_cm avg v(d1_p) from=44n to=52n
meas tran t_rise_a when v(fb)=0.6 rise=1 td=43n
meas tran t_rise_b when v(fb)=0.6 rise=5 td=43n
meas tran t_fall_b when v(fb)=0.6 fall=5 td=43n
meas tran i_div avg i(vdd_div) from=44n to=52n
meas tran i_c2c avg i(vdd_c2c) from=44n to=52n
let fout_mhz = 4/(t_rise_b - t_rise_a)/1e6
let period = (t_rise_b - t_rise_a)/4
let high_time = t_fall_b - t_rise_b
if high_time < 0
  let high_time = high_time + period
end
let duty_pct = 100*high_time/period
let vin_pp_mv = vin_pp*1000
let d1_pp_mv = d1_pp*1000
let d3_pp_mv = d3_pp*1000
let d1_cm_v = d1_cm
let idd_div_ma = -i_div*1000
let idd_c2c_ma = -i_c2c*1000

* worst voltage across any device, bounded by the highest and lowest node
let node_max = vecmax(v(vdd_div))
let node_min = 0
foreach node in_p in_n xdiv1.pre_p xdiv1.pre_n xdiv1.pre_tail xdiv1.cross_tail xdiv1.master_source xdiv1.clock_p xdiv1.clock_n xdiv1.master_p xdiv1.master_n xdiv1.master_track xdiv1.master_hold d1_p d1_n d2_p d2_n d3_p d3_n xc2c.bias_p xc2c.bias_n xc2c.first_p xc2c.first_n xc2c.second_p xc2c.second_n fb
  let node_high = vecmax(v($node))
  let node_low = vecmin(v($node))
  if node_high > node_max
    let node_max = node_high
  end
  if node_low < node_min
    let node_min = node_low
  end
end
let lv_stress_v = node_max - node_min

echo "fout_mhz = $&fout_mhz"
echo "duty_pct = $&duty_pct"
echo "vin_pp_mv = $&vin_pp_mv"
echo "d1_pp_mv = $&d1_pp_mv"
echo "d3_pp_mv = $&d3_pp_mv"
echo "d1_cm_v = $&d1_cm_v"
echo "idd_div_ma = $&idd_div_ma"
echo "idd_c2c_ma = $&idd_c2c_ma"
echo "lv_stress_v = $&lv_stress_v"

* input frequency sweep, each direction stopping at its first failure
set fin_max_ghz = 4
set fin_min_ghz = 4
set passing = 1
foreach f_test 4.3e9 5e9 5.5e9 6e9 6.5e9 7e9
  if $passing = 1
    alterparam fin = $f_test
    reset
    let tstep = 1/$f_test/50
    let tstop = 88/$f_test
    tran $&tstep $&tstop 0 $&tstep
    let t_settle = 40/$f_test
    let expected = 16/$f_test
    let f_ghz = $f_test/1e9
    let edge_1 = -1
    let edge_3 = -1
    let edge_5 = -1
    meas tran edge_1 when v(d3_p)=v(d3_n) rise=1 td=$&t_settle
    meas tran edge_3 when v(d3_p)=v(d3_n) rise=3 td=$&t_settle
    meas tran edge_5 when v(d3_p)=v(d3_n) rise=5 td=$&t_settle
    let error_a = abs((edge_3 - edge_1)/expected - 1)
    let error_b = abs((edge_5 - edge_3)/expected - 1)
    if edge_1 < 0 | edge_5 < 0 | error_a > 0.03 | error_b > 0.03
      set passing = 0
      echo "sweep: fin $&f_ghz GHz fails"
    else
      echo "sweep: fin $&f_ghz GHz divides by 8"
      set fin_max_ghz = "$&f_ghz"
    end
  end
end
set passing = 1
foreach f_test 2e9 1e9 0.5e9 0.3e9 0.2e9
  if $passing = 1
    alterparam fin = $f_test
    reset
    let tstep = 1/$f_test/50
    let tstop = 88/$f_test
    tran $&tstep $&tstop 0 $&tstep
    let t_settle = 40/$f_test
    let expected = 16/$f_test
    let f_ghz = $f_test/1e9
    let edge_1 = -1
    let edge_3 = -1
    let edge_5 = -1
    meas tran edge_1 when v(d3_p)=v(d3_n) rise=1 td=$&t_settle
    meas tran edge_3 when v(d3_p)=v(d3_n) rise=3 td=$&t_settle
    meas tran edge_5 when v(d3_p)=v(d3_n) rise=5 td=$&t_settle
    let error_a = abs((edge_3 - edge_1)/expected - 1)
    let error_b = abs((edge_5 - edge_3)/expected - 1)
    if edge_1 < 0 | edge_5 < 0 | error_a > 0.03 | error_b > 0.03
      set passing = 0
      echo "sweep: fin $&f_ghz GHz fails"
    else
      echo "sweep: fin $&f_ghz GHz divides by 8"
      set fin_min_ghz = "$&f_ghz"
    end
  end
end
echo "fin_min_ghz = $fin_min_ghz"
echo "fin_max_ghz = $fin_max_ghz"
.endc
.end
