* VCO tuning range bench
.include ../blocks/vco.sp
.include ../blocks/tankcoil.sp
.include ../blocks/outbuf.sp
.include ../blocks/ilfd.sp
.include ../blocks/bias.sp

.param vdd=1.2
.param vin=2.5
.param coil=1.0
.param wire=1.0
.param vdd18=1.8
.csparam vlogic={vdd}
.csparam vrail={vdd18*vdd/1.2}

* Supplies
* vdd18 follows the vdd corner by 5 %, so ff_cold runs at 1.89 V
vsup supply vss {vdd18*vdd/1.2}
rsup supply vdd18 0.5
vvss vss 0 0
vvin vin vss {vin}
vvdd vdd vss {vdd}

* Bias block, fine code 16 for the ILFD
vf0 fine0 vss 0
vf1 fine1 vss 0
vf2 fine2 vss 0
vf3 fine3 vss 0
vf4 fine4 vss {vdd}
xbias vin vdd vss fine0 fine1 fine2 fine3 fine4 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo vref vmid vlo vhi vfine ready bias
cw_fine vfine vss {20f*wire}

* Sink the spare bias outputs as their blocks would
xsink_div1 ib_div1 ib_div1 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_div2 ib_div2 ib_div2 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_div3 ib_div3 ib_div3 vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_c2c ib_c2c ib_c2c vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_cp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_vwin ib_vwin ib_vwin vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_ldo ib_ldo ib_ldo vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Controls from the logic and the loop filter
ven en vss {vdd}
vb0 band0 vss 0
vb1 band1 vss 0
vb2 band2 vss 0
vb3 band3 vss 0
vtun vtune_src vss 0.575
rtun vtune_src vtune 2k
ctun vtune vss 1p

* Oscillator, coil and buffer
vmvco vdd18 vdd18_vco 0
xvco vdd18_vco vss ib_vco en vtune band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n vdd18_vco vss tankcoil
vmbuf vdd18 vdd18_buf 0
xbuf vdd18_buf vss ib_buf tank_p tank_n clk_p clk_n outbuf

* Serializer clock input
cl_p clk_p vss 100f
cl_n clk_n vss 100f

* Tank routing to the ILFD and the buffer
cw_tank_p tank_p vss {15f*wire}
cw_tank_n tank_n vss {15f*wire}

* Divide-by-3 at mid trim, loaded as by the first divider
vcoarse1 coarse1 vss {vdd}
vcoarse0 coarse0 vss 0
xilfd vdd18 vdd vss ib_ilfd tank_p tank_n coarse0 coarse1 vfine div3_p div3_n ilfd
cdiv_p div3_p vss 20f
cdiv_n div3_n vss 20f

* Start-up kick
* A 60 ps differential current pulse upsets the balanced tank, which
* would otherwise stay at its operating point.
ikick tank_p tank_n pulse(0 2m 10p 20p 20p 20p)

.option method=trap
* Start the operating point from the bandgap core's running levels. Without them the operating point failed
* once at ff_cold (band 13, vctrl 0.85 V), in the core's first bipolar.
.nodeset v(xbias.core_a)=0.8 v(xbias.core_b)=0.8 v(xbias.amp_out)=0.74 v(xbias.kick)=0

.control
set num_threads=1

* 50 steps a cycle at 14 GHz, above the ff_cold top band
let tstep = 1/(14e9*50)
let tstop = 1.65n
let tmeas = 0.9n
compose tunes values 0.30 0.575 0.85
let nbands = 16
let ntunes = 3
let freq = 0*vector(nbands*ntunes)
let stress = 0
let swing = 0
let outswing = 10
let isupply = 0
let ivcoband = 0
let ibufband = 0
let vcemax = 0
let bufvcemax = 0
let vbcmax = -1
let railmid = vector(nbands)

* Run every band at three tuning voltages
let band = 0
while band < nbands
  let level0 = vlogic*(band - 2*floor(band/2))
  let level1 = vlogic*(floor(band/2) - 2*floor(band/4))
  let level2 = vlogic*(floor(band/4) - 2*floor(band/8))
  let level3 = vlogic*floor(band/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  let k = 0
  while k < ntunes
    let tune = tunes[k]
    alter vtun dc = tune
    * Start from a 2 fs step. The first step resets the varactors' gate-noise branch, and from 1 fs and from
    * 0.5 fs band 1 at 0.30 V stopped there at ff_cold.
    tran 0.2p $&tstop 0 $&tstep

    * Frequency over six cycles
    let vd = v(tank_p) - v(tank_n)
    meas tran tfirst when vd=0 rise=1 from=$&tmeas
    meas tran tlast when vd=0 rise=7 from=$&tmeas
    let fghz = 6/(tlast - tfirst)/1e9
    let freq[band*ntunes + k] = fghz
    echo "band $&band vtune $&tune f_ghz $&fghz"

    * Swings and supply current at mid tune
    if k eq 1
      meas tran vdpk max vd from=$&tmeas
      let vo = v(clk_p) - v(clk_n)
      meas tran vohi max vo from=$&tmeas
      meas tran volo min vo from=$&tmeas
      meas tran iavg avg i(vsup) from=$&tmeas
      meas tran ivco avg i(vmvco) from=$&tmeas
      meas tran ibuf avg i(vmbuf) from=$&tmeas
      meas tran vrailavg avg v(vdd18) from=$&tmeas
      let railmid[band] = vrailavg
      if vdpk > swing
        let swing = vdpk
      end
      if vohi - volo < outswing
        let outswing = vohi - volo
      end
      if band eq 0
        let isupply = -iavg
        let ivcoband = ivco
        let ibufband = ibuf
      end
    end

    * Worst voltage across any lv device of the VCO, and the buffer's tail
    * Nodes against vss cover every terminal on a bulk at vss.
    let pairs = vector(31)
    let pairs[0] = vecmax(abs(v(xbuf.emit) - v(ib_buf)))
    foreach node xvco.var_p xvco.var_n vtune xvco.sw0_p xvco.sw0_n xvco.sw1_p xvco.sw1_n xvco.sw2_p xvco.sw2_n xvco.sw3_p xvco.sw3_n band0 band1 band2 band3 xvco.emit xvco.tail_gate xvco.tail_src xvco.vrep ib_vco xvco.ref_src xvco.lad_m xvco.lad_c
      let peak = vecmax(abs(v($node)))
      if peak > pairs[0]
        let pairs[0] = peak
      end
    end
    * Terminal pairs of each device, varactors and band switches first
    let pairs[1] = vecmax(abs(v(xvco.var_p) - v(vtune)))
    let pairs[2] = vecmax(abs(v(xvco.var_n) - v(vtune)))
    let pairs[3] = vecmax(abs(v(xvco.sw0_p) - v(band0)))
    let pairs[4] = vecmax(abs(v(xvco.sw0_n) - v(band0)))
    let pairs[5] = vecmax(abs(v(xvco.sw0_p) - v(xvco.sw0_n)))
    let pairs[6] = vecmax(abs(v(xvco.sw1_p) - v(band1)))
    let pairs[7] = vecmax(abs(v(xvco.sw1_n) - v(band1)))
    let pairs[8] = vecmax(abs(v(xvco.sw1_p) - v(xvco.sw1_n)))
    let pairs[9] = vecmax(abs(v(xvco.sw2_p) - v(band2)))
    let pairs[10] = vecmax(abs(v(xvco.sw2_n) - v(band2)))
    let pairs[11] = vecmax(abs(v(xvco.sw2_p) - v(xvco.sw2_n)))
    let pairs[12] = vecmax(abs(v(xvco.sw3_p) - v(band3)))
    let pairs[13] = vecmax(abs(v(xvco.sw3_n) - v(band3)))
    let pairs[14] = vecmax(abs(v(xvco.sw3_p) - v(xvco.sw3_n)))
    * Tail, its source switch, the reference, replica, clamp and ladder copy
    let pairs[15] = vecmax(abs(v(xvco.emit) - v(xvco.tail_gate)))
    let pairs[16] = vecmax(abs(v(xvco.emit) - v(xvco.tail_src)))
    let pairs[17] = vecmax(abs(v(xvco.tail_gate) - v(xvco.tail_src)))
    let pairs[18] = vecmax(abs(v(xvco.vrep) - v(xvco.tail_src)))
    let pairs[19] = vecmax(abs(v(ib_vco) - v(xvco.ref_src)))
    let pairs[20] = vecmax(abs(v(xvco.vrep) - v(xvco.ref_src)))
    let pairs[21] = vecmax(abs(v(xvco.vrep) - v(ib_vco)))
    let pairs[22] = vecmax(abs(v(ib_vco) - v(xvco.lad_m)))
    let pairs[23] = vecmax(abs(v(xvco.lad_c) - v(ib_vco)))
    let pairs[24] = vecmax(abs(v(xvco.lad_c) - v(xvco.lad_m)))
    * Filter bypass switches, gates on en and well on the ladder tap
    let pairs[25] = vecmax(abs(v(xvco.var_tap) - v(en)))
    let pairs[26] = vecmax(abs(v(xvco.var_mid) - v(en)))
    let pairs[27] = vecmax(abs(v(xvco.vvar) - v(en)))
    let pairs[28] = vecmax(abs(v(xvco.var_tap) - v(xvco.var_mid)))
    let pairs[29] = vecmax(abs(v(xvco.var_tap) - v(xvco.vvar)))
    let pairs[30] = vecmax(abs(v(xvco.var_mid) - v(xvco.vvar)))
    let peak = vecmax(pairs)
    if peak > stress
      let stress = peak
    end

    * Collector-emitter and base-collector peaks of the core and buffer
    let vce = vecmax(v(tank_p) - v(xvco.emit))
    let vbc = vecmax(v(xvco.base_p) - v(tank_p))
    if vce > vcemax
      let vcemax = vce
    end
    if vbc > vbcmax
      let vbcmax = vbc
    end
    let bufvce = vecmax(v(clk_p) - v(xbuf.emit))
    if bufvce > bufvcemax
      let bufvcemax = bufvce
    end

    destroy all
    let k = k + 1
  end
  let band = band + 1
end

* Band edges over the pump window
let flo = vector(nbands)
let fhi = vector(nbands)
let band = 0
while band < nbands
  let fa = freq[band*ntunes]
  let fb = freq[band*ntunes + ntunes - 1]
  let flo[band] = fa
  let fhi[band] = fb
  if fa > fb
    let flo[band] = fb
    let fhi[band] = fa
  end
  let band = band + 1
end
let fmin = vecmin(flo)
let fmax = vecmax(fhi)

* Least overlap of adjacent codes
let overlap = 1000
let band = 0
while band < nbands - 1
  let top = fhi[band]
  if fhi[band+1] < top
    let top = fhi[band+1]
  end
  let bottom = flo[band]
  if flo[band+1] > bottom
    let bottom = flo[band+1]
  end
  let narrow = fhi[band] - flo[band]
  if fhi[band+1] - flo[band+1] < narrow
    let narrow = fhi[band+1] - flo[band+1]
  end
  let share = 100*(top - bottom)/narrow
  if share < overlap
    let overlap = share
  end
  let band = band + 1
end

* Gain of the band nearest 12 GHz at mid tune, and its spread
let dvt = tunes[ntunes-1] - tunes[0]
let gain = 1000*(fhi - flo)/dvt
let midband = 0
let distance = 100
let band = 0
while band < nbands
  let fmid = freq[band*ntunes + 1]
  if abs(fmid - 12) < distance
    let distance = abs(fmid - 12)
    let midband = band
  end
  let band = band + 1
end
let kvco = gain[midband]

* Pushing from vdd18
* One more run of the band nearest 12 GHz at mid tune, with the supply 50 mV higher
let level0 = vlogic*(midband - 2*floor(midband/2))
let level1 = vlogic*(floor(midband/2) - 2*floor(midband/4))
let level2 = vlogic*(floor(midband/4) - 2*floor(midband/8))
let level3 = vlogic*floor(midband/8)
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3
let tune = tunes[1]
alter vtun dc = tune
let raised = vrail + 0.05
alter vsup dc = $&raised
let pushing = 0
let pushvalid = 0
* Start from a 1 fs step, which completes at every corner in this run
tran 0.1p $&tstop 0 $&tstep
let vd = v(tank_p) - v(tank_n)
let tfirst = 0
let tlast = 0
meas tran tfirst when vd=0 rise=1 from=$&tmeas
meas tran tlast when vd=0 rise=7 from=$&tmeas
meas tran vrailhigh avg v(vdd18) from=$&tmeas
if tlast > tfirst
  let fhigh = 6/(tlast - tfirst)/1e9
  let pushing = 1000*(fhigh - freq[midband*ntunes + 1])/(vrailhigh - railmid[midband])
  let pushvalid = 1
  echo "band $&midband vtune $&tune vdd18 $&vrailhigh f_ghz $&fhigh"
end
destroy all
let kvco_low = vecmin(gain)
let kvco_high = vecmax(gain)

* A point without a frequency fails every range figure
if vecmin(freq) <= 0
  echo "missing frequency at one or more points"
  let fmin = 99
  let fmax = 0
  let overlap = -100
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "band_overlap_pct = $&overlap"
echo "kvco = $&kvco"
echo "kvco_band = $&midband"
echo "kvco_min = $&kvco_low"
echo "kvco_max = $&kvco_high"
if pushvalid > 0
  echo "pushing_mhz_per_v = $&pushing"
else
  echo "no frequency in the pushing run, so no pushing figure"
end
echo "tank_swing_vpk = $&swing"
echo "out_swing_vpp = $&outswing"
let supply_ma = 1000*isupply
let vco_ma = 1000*ivcoband
let outbuf_ma = 1000*ibufband
echo "supply_ma = $&supply_ma"
echo "vco_ma = $&vco_ma"
echo "outbuf_ma = $&outbuf_ma"
echo "lv_stress_v = $&stress"
echo "npn_vce_max_v = $&vcemax"
echo "npn_vbc_max_v = $&vbcmax"
echo "outbuf_vce_max_v = $&bufvcemax"
.endc

.end
