* vwin bench
.include ../blocks/vwin.sp
.include ../blocks/bias.sp

.param vdd=1.2
.param vin=2.5
.param wire=1.0
.option method=trap

* Supplies, the window's own so that its current can be read
vvin vin 0 {vin}
vdd_bias vdd_bias 0 {vdd}
vdd_win vdd_win 0 {vdd}
vdd_load vdd_load 0 {vdd}

* Bias block, with the outputs that no block here takes sunk in diodes as a block would
xbias vin vdd_bias 0 0 0 0 0 0 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo vref vmid vlo vhi vfine ready bias
xsink_ib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_ilfd ib_ilfd ib_ilfd 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_div1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_div2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_div3 ib_div3 ib_div3 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.5u
xsink_ib_ldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=0.5u
* Start the operating point from the bandgap core's running levels
.nodeset v(xbias.core_a)=0.8 v(xbias.core_b)=0.8 v(xbias.amp_out)=0.74 v(xbias.kick)=0

* Slow triangle on vctrl, 10 mV/us each way over 0.25 to 0.95 V
vctrl vctrl 0 pwl(0 0.25 2u 0.25 72u 0.95 76u 0.95 146u 0.25 150u 0.25)

* Window under test, its reference current through an ammeter
vmib ib_vwin ib_win 0
xwin vdd_win 0 ib_win vctrl vlo vhi low high outer_low outer_high vwin

* Loads, a synchroniser input on each flag and the wiring to the logic
xload_low load_low low vdd_load 0 sg13g2_inv_1
xload_high load_high high vdd_load 0 sg13g2_inv_1
xload_outer_low load_outer_low outer_low vdd_load 0 sg13g2_inv_1
xload_outer_high load_outer_high outer_high vdd_load 0 sg13g2_inv_1
cw_low low 0 {10f*wire}
cw_high high 0 {10f*wire}
cw_outer_low outer_low 0 {10f*wire}
cw_outer_high outer_high 0 {10f*wire}
cw_vctrl vctrl 0 {10f*wire}
cw_vlo vlo 0 {10f*wire}
cw_vhi vhi 0 {10f*wire}

.control
set num_threads=1

* Levels with vctrl at rest
echo "vwin bench: operating point, vctrl at 0.25 V"
op
let tmp = v(vlo)
set vlo_v = "$&tmp"
let tmp = v(vhi)
set vhi_v = "$&tmp"
let tmp = v(xwin.vlo_outer)
set outer_low_level_v = "$&tmp"
let tmp = v(xwin.vhi_outer)
set outer_high_level_v = "$&tmp"
let tmp = i(vmib)*1e6
set ib_vwin_ua = "$&tmp"
let tmp = -i(vdd_win)*1e6
set ivdd_rest_ua = "$&tmp"
let tmp = v(vdd_win)/2
set half = "$&tmp"
echo "vlo_v = $vlo_v"
echo "vhi_v = $vhi_v"
echo "outer_low_level_v = $outer_low_level_v"
echo "outer_high_level_v = $outer_high_level_v"
echo "ib_vwin_ua = $ib_vwin_ua"
echo "ivdd_rest_ua = $ivdd_rest_ua"

* Sweep up and down
echo "vwin bench: vctrl 0.25 to 0.95 V and back at 10 mV/us"
tran 10n 150u 0 20n
meas tran sweep_low_rising find v(vctrl) when v(low)=$half fall=1 from=2u to=76u
meas tran sweep_low_falling find v(vctrl) when v(low)=$half rise=1 from=76u to=150u
meas tran sweep_high_rising find v(vctrl) when v(high)=$half rise=1 from=2u to=76u
meas tran sweep_high_falling find v(vctrl) when v(high)=$half fall=1 from=76u to=150u
meas tran sweep_outer_low_rising find v(vctrl) when v(outer_low)=$half fall=1 from=2u to=76u
meas tran sweep_outer_low_falling find v(vctrl) when v(outer_low)=$half rise=1 from=76u to=150u
meas tran sweep_outer_high_rising find v(vctrl) when v(outer_high)=$half rise=1 from=2u to=76u
meas tran sweep_outer_high_falling find v(vctrl) when v(outer_high)=$half fall=1 from=76u to=150u
meas tran sweep_idd_avg avg i(vdd_win) from=2u to=150u
meas tran sweep_idd_min min i(vdd_win) from=2u to=150u

* Count each flag's edges over the whole sweep, two when it does not chatter
foreach flag low high outer_low outer_high
  let state = v($flag) gt $half
  let count = length(state)
  let edges = 0
  let index = 1
  while index < count
    let edges = edges + abs(state[index] - state[index - 1])
    let index = index + 1
  end
  echo {$flag}_edges = $&edges
end

* Thresholds, their spread and their offset from the level each compares against
let low_hysteresis_mv = (sweep_low_rising - sweep_low_falling)*1000
let high_hysteresis_mv = (sweep_high_rising - sweep_high_falling)*1000
let outer_low_hysteresis_mv = (sweep_outer_low_rising - sweep_outer_low_falling)*1000
let outer_high_hysteresis_mv = (sweep_outer_high_rising - sweep_outer_high_falling)*1000
let low_offset_mv = ((sweep_low_rising + sweep_low_falling)/2 - $vlo_v)*1000
let high_offset_mv = ((sweep_high_rising + sweep_high_falling)/2 - $vhi_v)*1000
let outer_low_offset_mv = ((sweep_outer_low_rising + sweep_outer_low_falling)/2 - $outer_low_level_v)*1000
let outer_high_offset_mv = ((sweep_outer_high_rising + sweep_outer_high_falling)/2 - $outer_high_level_v)*1000
let outer_low_error_mv = ((sweep_outer_low_rising + sweep_outer_low_falling)/2 - 0.30)*1000
let outer_high_error_mv = ((sweep_outer_high_rising + sweep_outer_high_falling)/2 - 0.85)*1000
let ivdd_ua = -sweep_idd_avg*1e6
let ivdd_peak_ua = -sweep_idd_min*1e6

* Worst voltage across any device of the window, bounded by its highest and lowest node
let node_max = vecmax(v(vdd_win))
let node_min = 0
foreach node ib_win vctrl vlo vhi low high outer_low outer_high xwin.pb xwin.lt xwin.ld1 xwin.lraw xwin.lbuf xwin.ht xwin.hd1 xwin.hraw xwin.at xwin.ad1 xwin.ag xwin.ac_zero xwin.vhi_outer xwin.vhi_tap xwin.vlo_outer xwin.olt xwin.old1 xwin.olraw xwin.ols xwin.oht xwin.ohd1 xwin.ohraw xwin.ohs xwin.ohbuf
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

echo "low_rising_v = $&sweep_low_rising"
echo "low_falling_v = $&sweep_low_falling"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "low_offset_mv = $&low_offset_mv"
echo "high_rising_v = $&sweep_high_rising"
echo "high_falling_v = $&sweep_high_falling"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "outer_low_rising_v = $&sweep_outer_low_rising"
echo "outer_low_falling_v = $&sweep_outer_low_falling"
echo "outer_low_hysteresis_mv = $&outer_low_hysteresis_mv"
echo "outer_low_offset_mv = $&outer_low_offset_mv"
echo "outer_low_error_mv = $&outer_low_error_mv"
echo "outer_high_rising_v = $&sweep_outer_high_rising"
echo "outer_high_falling_v = $&sweep_outer_high_falling"
echo "outer_high_hysteresis_mv = $&outer_high_hysteresis_mv"
echo "outer_high_offset_mv = $&outer_high_offset_mv"
echo "outer_high_error_mv = $&outer_high_error_mv"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_peak_ua = $&ivdd_peak_ua"
echo "lv_stress_v = $&lv_stress_v"

* Response to vctrl stepped in 1 ns across the whole range, up at 0.5 us and down at 1.5 us
echo "vwin bench: vctrl stepped 0.25 to 0.95 V and back"
alter @vctrl[pwl] = [ 0 0.25 0.5u 0.25 0.501u 0.95 1.5u 0.95 1.501u 0.25 ]
tran 0.5n 2.5u 0 0.5n
meas tran step_low_up when v(low)=$half fall=1 from=0.5u to=1.5u
meas tran step_high_up when v(high)=$half rise=1 from=0.5u to=1.5u
meas tran step_outer_low_up when v(outer_low)=$half fall=1 from=0.5u to=1.5u
meas tran step_outer_high_up when v(outer_high)=$half rise=1 from=0.5u to=1.5u
meas tran step_low_down when v(low)=$half rise=1 from=1.5u to=2.5u
meas tran step_high_down when v(high)=$half fall=1 from=1.5u to=2.5u
meas tran step_outer_low_down when v(outer_low)=$half rise=1 from=1.5u to=2.5u
meas tran step_outer_high_down when v(outer_high)=$half fall=1 from=1.5u to=2.5u
let low_delay_ns = max(step_low_up - 0.5005u, step_low_down - 1.5005u)*1e9
let high_delay_ns = max(step_high_up - 0.5005u, step_high_down - 1.5005u)*1e9
let outer_low_delay_ns = max(step_outer_low_up - 0.5005u, step_outer_low_down - 1.5005u)*1e9
let outer_high_delay_ns = max(step_outer_high_up - 0.5005u, step_outer_high_down - 1.5005u)*1e9
echo "low_delay_ns = $&low_delay_ns"
echo "high_delay_ns = $&high_delay_ns"
echo "outer_low_delay_ns = $&outer_low_delay_ns"
echo "outer_high_delay_ns = $&outer_high_delay_ns"
.endc
.end
