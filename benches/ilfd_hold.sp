* ILFD trim hold from -40 C to 125 C
.include ../blocks/ilfd.sp
.include ../blocks/div2.sp
.include ../blocks/bias.sp

.param vdd=1.2
.param vin=2.5
.param coil=1.0
.param wire=1.0
.param vamp=0.5
.param rtank=150
.param ftarget=4.0e9
.param tcold=-40
.param thot=125

* Track the corner supply with vdd18
.param v18={1.5*vdd}
.csparam v18c={v18}
.csparam vlogicc={vdd}
.csparam vampc={vamp}
.csparam ftargetc={ftarget}
.csparam tcoldc={tcold}
.csparam thotc={thot}

* Set the supplies
vvdd18 vdd18 0 {v18}
vvdd vdd 0 {vdd}
vvin vin 0 {vin}

* Fine code bits from the logic
vf0 fine0 0 0
vf1 fine1 0 0
vf2 fine2 0 0
vf3 fine3 0 0
vf4 fine4 0 0

* Bias block with its fine DAC
xbias vin vdd 0 fine0 fine1 fine2 fine3 fine4 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo vref vmid vlo vhi vfine ready bias
cw_fine vfine 0 {20f*wire}

* Sink the spare bias outputs as their blocks would
xsink_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_div2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_div3 ib_div3 ib_div3 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_vwin ib_vwin ib_vwin 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_ldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive the tank nodes about vdd18 through the tank impedance
vinjp tank_src_p 0 dc {v18} sin({v18} 0 12e9 0 0 0)
vinjn tank_src_n 0 dc {v18} sin({v18} 0 12e9 0 0 180)
rtp tank_src_p tank_p {rtank}
rtn tank_src_n tank_n {rtank}

* Set the coarse bits
vc0 coarse0 0 0
vc1 coarse1 0 0

* Load the divider with the first div2 and its wiring
xdut vdd18 vdd 0 ib_ilfd tank_p tank_n coarse0 coarse1 vfine out_p out_n ilfd
xdiv vdd 0 ib_div1 out_p out_n div_p div_n div2
cw_out_p out_p 0 {5f*wire}
cw_out_n out_n 0 {5f*wire}
cw_div_p div_p 0 {5f*wire}
cw_div_n div_n 0 {5f*wire}

* Kick the ring with 100 ps of differential current into the output pins
ikick out_n out_p pulse(0 200u 50p 20p 20p 100p 1)

.option method=trap

.control
set num_threads=1
let v18 = v18c
let vlogic = vlogicc
let vamp = vampc
let ftarget = ftargetc
compose finjections values 11.75e9 12.0e9 12.25e9 11.1625e9 12.8625e9
let ninjections = 5
let drift = vector(2)
let calcodes = vector(2)
let fcals = vector(2)
let fholds = vector(2)
let lockflags = vector(10)
echo "ilfd_hold: vdd18 = $&v18 V, calibration target $&ftarget Hz"

* Calibrate cold and hold hot, then the reverse
let pass = 0
while pass lt 2
  if pass eq 0
    let tcal = tcoldc
    let thold = thotc
  else
    let tcal = thotc
    let thold = tcoldc
  end
  set temp = $&tcal
  echo "ilfd_hold: pass $&pass, calibrate at $&tcal C"

  * Hold the tank at vdd18 while the ring free-runs
  alter @vinjp[sin] = [ $&v18 0 12e9 0 0 0 ]
  alter @vinjn[sin] = [ $&v18 0 12e9 0 0 180 ]

  * Search the codes as benches/ilfd.sp does, ten runs at most
  let fcode = vector(128)*0
  let band = 0
  let fine = 0
  let weight = 16
  let step = 0
  let code = 0
  while step lt 10
    if step eq 0
      let code = 0
    end
    if step eq 1
      let code = 127
    end
    if step eq 2
      let code = 64
    end
    if step eq 3
      if fcode[64] le ftarget
        let band = 2
      end
      let code = 32*band + 32
    end
    if step ge 4
      if step eq 4
        if fcode[code] le ftarget
          let band = band + 1
        end
      else
        if fcode[code] le ftarget
          let fine = fine + weight
        end
        let weight = floor(weight/2)
      end
      let code = 32*band + fine + weight
      if step eq 9
        let code = min(32*band + fine + 1, 32*band + 31)
      end
    end

    * Run the code unless it is already known
    if fcode[code] eq 0
      let coarse = floor(code/32)
      let rest = code - 32*coarse
      let level = vlogic*(coarse - 2*floor(coarse/2))
      alter vc0 dc = $&level
      let level = vlogic*floor(coarse/2)
      alter vc1 dc = $&level
      let level = vlogic*(rest - 2*floor(rest/2))
      alter vf0 dc = $&level
      let level = vlogic*(floor(rest/2) - 2*floor(rest/4))
      alter vf1 dc = $&level
      let level = vlogic*(floor(rest/4) - 2*floor(rest/8))
      alter vf2 dc = $&level
      let level = vlogic*(floor(rest/8) - 2*floor(rest/16))
      alter vf3 dc = $&level
      let level = vlogic*floor(rest/16)
      alter vf4 dc = $&level
      * Start from a 1 fs first step, as benches/ilfd.sp does (doc/notes/ilfd-mismatch-start.md)
      tran 0.1p 7n 0 2.5p
      let vdiff = v(out_p) - v(out_n)
      meas tran ta when vdiff=0 rise=1 td=2.5n
      meas tran tb when vdiff=0 rise=7 td=2.5n
      let fr = 6/(tb - ta)
      set fs = "$&fr"
      set run = $curplot
      setplot const
      destroy $run
      let fcode[code] = $fs
      let fghz = fcode[code]/1e9
      echo "ilfd_hold: $&tcal C free run code $&code f = $&fghz GHz"
    end
    let step = step + 1
  end

  * Pick the nearer of the last two codes
  let code = 32*band + fine
  let other = min(code + 1, 32*band + 31)
  if abs(fcode[other] - ftarget) lt abs(fcode[code] - ftarget)
    let code = other
  end
  let calcodes[pass] = code
  let fcals[pass] = fcode[code]

  * Set the calibrated code
  let rest = code - 32*band
  let level = vlogic*(band - 2*floor(band/2))
  alter vc0 dc = $&level
  let level = vlogic*floor(band/2)
  alter vc1 dc = $&level
  let level = vlogic*(rest - 2*floor(rest/2))
  alter vf0 dc = $&level
  let level = vlogic*(floor(rest/2) - 2*floor(rest/4))
  alter vf1 dc = $&level
  let level = vlogic*(floor(rest/4) - 2*floor(rest/8))
  alter vf2 dc = $&level
  let level = vlogic*(floor(rest/8) - 2*floor(rest/16))
  alter vf3 dc = $&level
  let level = vlogic*floor(rest/16)
  alter vf4 dc = $&level

  * Free-run the held code at the other temperature
  set temp = $&thold
  tran 0.1p 7n 0 2.5p
  let vdiff = v(out_p) - v(out_n)
  meas tran ta when vdiff=0 rise=1 td=2.5n
  meas tran tb when vdiff=0 rise=7 td=2.5n
  let fr = 6/(tb - ta)
  set fs = "$&fr"
  set run = $curplot
  setplot const
  destroy $run
  let fholds[pass] = $fs
  let drift[pass] = 100*(fholds[pass]/fcals[pass] - 1)
  let fcalghz = fcals[pass]/1e9
  let fholdghz = fholds[pass]/1e9
  echo "ilfd_hold: code $&code free runs at $&fcalghz GHz at $&tcal C and $&fholdghz GHz at $&thold C"

  * Inject the VCO range and two points 5% beyond it
  let point = 0
  while point lt ninjections
    let ftest = finjections[point]
    let tstep = 1/(50*ftest)
    let tstop = 5n + 54/ftest
    alter @vinjp[sin] = [ $&v18 $&vamp $&ftest 0 0 0 ]
    alter @vinjn[sin] = [ $&v18 $&vamp $&ftest 0 0 180 ]
    tran 0.1p $&tstop 0 $&tstep

    * Check that 16 ring cycles after 5 ns span 48 injection cycles
    * A ring that slips runs short of 17 rises, so a failed measure counts as unlocked.
    let vdiff = v(out_p) - v(out_n)
    let locked = 0
    meas tran ta when vdiff=0 rise=1 td=5n
    meas tran tm when vdiff=0 rise=9 td=5n
    meas tran tb when vdiff=0 rise=17 td=5n
    let err1 = abs((tm - ta)*ftest/24 - 1)
    let err2 = abs((tb - tm)*ftest/24 - 1)
    let locked = (err1 lt 1e-3) & (err2 lt 1e-3)
    set ls = "$&locked"
    set run = $curplot
    setplot const
    destroy $run
    let lockflags[5*pass + point] = $ls
    let fghz = ftest/1e9
    echo "ilfd_hold: $&thold C injection $&fghz GHz locked $ls"
    let point = point + 1
  end
  let pass = pass + 1
end

* Report
let cold_code = calcodes[0]
let hot_code = calcodes[1]
let cold_to_hot = drift[0]
let hot_to_cold = drift[1]
let fcal_cold_ghz = fcals[0]/1e9
let fhold_hot_ghz = fholds[0]/1e9
let fcal_hot_ghz = fcals[1]/1e9
let fhold_cold_ghz = fholds[1]/1e9
let flag = lockflags
echo "hold_cold_code = $&cold_code"
echo "hold_cold_fcal_ghz = $&fcal_cold_ghz"
echo "hold_cold_to_hot_free_ghz = $&fhold_hot_ghz"
echo "hold_cold_to_hot_drift_pct = $&cold_to_hot"
echo "hold_hot_code = $&hot_code"
echo "hold_hot_fcal_ghz = $&fcal_hot_ghz"
echo "hold_hot_to_cold_free_ghz = $&fhold_cold_ghz"
echo "hold_hot_to_cold_drift_pct = $&hot_to_cold"
let value = flag[0]
echo "hold_cold_to_hot_locked_11g75 = $&value"
let value = flag[1]
echo "hold_cold_to_hot_locked_12g00 = $&value"
let value = flag[2]
echo "hold_cold_to_hot_locked_12g25 = $&value"
let value = flag[5]
echo "hold_hot_to_cold_locked_11g75 = $&value"
let value = flag[6]
echo "hold_hot_to_cold_locked_12g00 = $&value"
let value = flag[7]
echo "hold_hot_to_cold_locked_12g25 = $&value"
let value = flag[0]*flag[1]*flag[2]*flag[5]*flag[6]*flag[7]
echo "hold_locked_all = $&value"
let value = flag[3]*flag[4]*flag[8]*flag[9]
echo "hold_margin_5pct_locked = $&value"
.endc

.end
