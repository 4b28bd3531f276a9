* ILFD divide-by-3 trim and lock range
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
.param fullsweep=0
.param locksteps=2

* Track the corner supply with vdd18 (1.71, 1.80, 1.89 V)
.param v18={1.5*vdd}
.csparam v18c={v18}
.csparam vlogicc={vdd}
.csparam vampc={vamp}
.csparam ftargetc={ftarget}
.csparam fullsweepc={fullsweep}
.csparam lockstepsc={locksteps}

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
let fcode = vector(128)*0
let icode = vector(128)*0
let swcode = vector(128)*0
let tfree = 7n
echo "ilfd: vdd18 = $&v18 V, calibration target $&ftarget Hz"

* Hold the tank at vdd18 while the ring free-runs
alter @vinjp[sin] = [ $&v18 0 12e9 0 0 0 ]
alter @vinjn[sin] = [ $&v18 0 12e9 0 0 180 ]

* Search the codes in the order the calibration uses
let band = 0
let fine = 0
let weight = 16
let step = 0
let nstep = 10
if fullsweepc gt 0
  let nstep = 128
end
while step lt nstep
  if fullsweepc gt 0
    let code = step
  else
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
        if step le 9
          if fcode[code] le ftarget
            let fine = fine + weight
          end
          let weight = floor(weight/2)
        end
      end
      let code = 32*band + fine + weight
      if step eq 9
        let code = min(32*band + fine + 1, 32*band + 31)
      end
    end
  end

  * Run the code unless it is already known
  if fcode[code] eq 0

    * Stop eight periods of the fastest lower code after the 2.5 ns settle
    * Code 0 runs first for 7 ns. The ring speeds up with the code within a band, and a band starts
    * at most 8% below the top of the band under it, so eight periods of the bound hold the seven
    * rising edges that the measure needs. A slower code fails its measure and voids the run.
    let fbound = 0
    let lowcode = 0
    while lowcode lt code
      let fbound = max(fbound, fcode[lowcode])
      let lowcode = lowcode + 1
    end
    if fbound gt 0
      let tfree = 2.5n + 8/fbound
    end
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

    * Run from a 1 fs first step, a hundredth of the print step
    * The first step resets the induced gate noise branch of the rfmode varactors from its
    * operating point value, which jolts their gates and the ring within a picosecond. Take
    * that jolt in small steps, because a 25 fs first step stalled mismatch sample 3 at code 66.
    tran 0.1p $&tfree 0 2.5p

    * Measure six ring cycles after 2.5 ns, with the current and swing over the same cycles
    let vdiff = v(out_p) - v(out_n)
    let fr = 0
    meas tran ta when vdiff=0 rise=1 td=2.5n
    meas tran tb when vdiff=0 rise=7 td=2.5n
    meas tran i18 avg i(vvdd18) from=$&ta to=$&tb
    meas tran swing pp vdiff from=$&ta to=$&tb
    let fr = 6/(tb - ta)
    set fs = "$&fr"
    set is = "$&i18"
    set ss = "$&swing"
    set run = $curplot
    setplot const
    destroy $run
    let fcode[code] = $fs
    let icode[code] = -1000*$is
    let swcode[code] = 1000*$ss
    let fghz = fcode[code]/1e9
    echo "ilfd: free run code $&code f = $&fghz GHz"
  end
  let step = step + 1
end

* Pick the calibrated code
let code = 32*band + fine
if fullsweepc gt 0
  let code = 0
  let i = 1
  while i lt 128
    if abs(fcode[i] - ftarget) lt abs(fcode[code] - ftarget)
      let code = i
    end
    let i = i + 1
  end
  let band = floor(code/32)
else
  let other = min(code + 1, 32*band + 31)
  if abs(fcode[other] - ftarget) lt abs(fcode[code] - ftarget)
    let code = other
  end
end
let lower = max(code - 1, 32*band)
let upper = min(code + 1, 32*band + 31)
let step_pct = 100*max(fcode[upper]/fcode[code] - 1, 1 - fcode[lower]/fcode[code])
if fcode[lower] eq 0
  let step_pct = 100*(fcode[upper]/fcode[code] - 1)
end
if fcode[upper] eq 0
  let step_pct = 100*(1 - fcode[lower]/fcode[code])
end
let trim_low_ghz = fcode[0]/1e9
let trim_high_ghz = fcode[127]/1e9
let fcal = fcode[code]
let fcal_ghz = fcal/1e9
let from_top = 127 - code
let ivdd18_ma = icode[code]
let out_swing_mv = swcode[code]
echo "trim_low_ghz = $&trim_low_ghz"
echo "trim_high_ghz = $&trim_high_ghz"
echo "code = $&code"
echo "fcal_ghz = $&fcal_ghz"
echo "code_from_0 = $&code"
echo "code_from_127 = $&from_top"
echo "step_pct = $&step_pct"
echo "ivdd18_ma = $&ivdd18_ma"
echo "out_swing_mv = $&out_swing_mv"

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

* Probe each side at its limit, and step out from three times the calibrated frequency only if that fails
* A limit that locks ends its side, because the lock range is one interval about the ring's own frequency.
* A limit that does not lock leaves the side to the 5% steps and two bisections, as if the steps had reached it.
let fc = 3*fcal
let lock_low = fc
let lock_high = fc
let edge_low = 0
let edge_high = 0
let centre = 1
let centre_run = 0
let limit_pct = 5*lockstepsc
let stress = 0
let side = 1
while side gt -2
  let lastlock = fc
  let unlocked = 0
  let k = lockstepsc
  let limit_run = 0
  let nbisect = 0
  let done = 0
  while done lt 1
    if unlocked eq 0
      let ftest = fc*(1 + side*0.05*k)
    else
      let ftest = 0.5*(lastlock + unlocked)
    end

    * Reuse the limit's result when the steps reach it
    let known = limit_run*(unlocked eq 0)*(k eq lockstepsc)
    set ls = "0"
    if known eq 0
      let tstep = 1/(50*ftest)
      let tstop = 5n + 54/ftest
      alter @vinjp[sin] = [ $&v18 $&vamp $&ftest 0 0 0 ]
      alter @vinjn[sin] = [ $&v18 $&vamp $&ftest 0 0 180 ]

      * Run from a 1 fs first step as in the free run
      tran 0.1p $&tstop 0 $&tstep

      * Check that 16 ring cycles after 5 ns span 48 injection cycles
      let vdiff = v(out_p) - v(out_n)
      let locked = 0
      meas tran ta when vdiff=0 rise=1 td=5n
      meas tran tm when vdiff=0 rise=9 td=5n
      meas tran tb when vdiff=0 rise=17 td=5n
      let err1 = abs((tm - ta)*ftest/24 - 1)
      let err2 = abs((tb - tm)*ftest/24 - 1)
      let locked = (err1 lt 1e-3) & (err2 lt 1e-3)

      * Record the largest lv terminal difference after the 2 ns start of injection
      let vgs = v(xdut.xs1.gate_p) - v(xdut.ring1_p)
      let vgd = v(vdd18) - v(xdut.xs1.gate_p)
      let vds = v(vdd18) - v(xdut.ring1_p)
      let vvar = v(xdut.xs1.varactor4_p) - v(vfine)
      let vgs3 = v(xdut.xs3.gate_n) - v(xdut.ring3_n)
      let vsw = v(xdut.insert1) - v(xdut.xs1.switch1_p)
      meas tran s1 max vgs from=2n
      meas tran s2 max vgd from=2n
      meas tran s3 max vds from=2n
      meas tran s4 max vvar from=2n
      meas tran s5 max vgs3 from=2n
      meas tran s6 max vsw from=2n
      meas tran s7 min vgd from=2n
      let worst = max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), -s7))
      set ws = "$&worst"
      set ls = "$&locked"
      set run = $curplot
      setplot const
      destroy $run
      let stress = max(stress, $ws)
      let fghz = ftest/1e9
      echo "ilfd: injection $&fghz GHz locked $ls"
    end

    * Choose the next frequency
    if limit_run eq 0
      let limit_run = 1
      if $ls gt 0
        let lastlock = ftest
        let done = 1
      else
        let k = centre_run
      end
    else
      if $ls gt 0
        let lastlock = ftest
        if k eq 0
          let centre_run = 1
        end
      else
        let unlocked = ftest
        if k eq 0
          let done = 1
          let side = -1
          let centre = 0
          let lastlock = fc
          let lock_high = fc
          echo "ilfd: no lock at the centre"
        end
      end
      if unlocked eq 0
        let k = k + 1
      else
        let nbisect = nbisect + 1
        if nbisect gt 2
          let done = 1
        end
      end
    end
  end
  if side gt 0
    let lock_high = lastlock
    let edge_high = unlocked gt 0
  else
    let lock_low = lastlock
    let edge_low = unlocked gt 0
  end
  let side = side - 2
end

* Report the lock range in VCO GHz
let lock_low_ghz = lock_low/1e9
let lock_high_ghz = lock_high/1e9
let below_pct = 100*(1 - lock_low/fc)
let above_pct = 100*(lock_high/fc - 1)
let offset_pct = 100*(0.5*(lock_low + lock_high)/fc - 1)
echo "lock_low_ghz = $&lock_low_ghz"
echo "lock_high_ghz = $&lock_high_ghz"
echo "lock_below_pct = $&below_pct"
echo "lock_above_pct = $&above_pct"

* Reach beyond the output range, the lesser side as a share of 12 GHz
let margin_pct = 100*min(11.75e9 - lock_low, lock_high - 12.25e9)/12e9
echo "lock_margin_pct = $&margin_pct"

* Print the centre only when both edges were found
if centre gt 0
  if edge_low + edge_high gt 1
    echo "centre_offset_pct = $&offset_pct"
  end
  if edge_low eq 0
    echo "ilfd: no lower lock edge, the search stopped at its -$&limit_pct% limit"
  end
  if edge_high eq 0
    echo "ilfd: no upper lock edge, the search stopped at its +$&limit_pct% limit"
  end
end
echo "lv_stress_v = $&stress"
.endc

.end
