* txclk pump after a 200 ps phase step
* Development deck, outside signoff. Run it with ngspice in benches/dev with the kit's .spiceinit copied there,
* and change the five corner lines for another corner (ss, wcs, 125 C, 1.14 V; ff, bcs, -40 C, 1.26 V).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 wire=1.0

.include ../../blocks/cpump.sp
.include ../../blocks/lpf.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The step in ps, and the filter's start
.param step=200p
.param vstart=0.50

* Pump at code 2 on an ideal 20 uA bias
vvdd vdd 0 {vdd}
iib vdd ib 20u
vmid vmid 0 0.576
xcp vdd 0 ib up upb dn dnb 0 vdd 0 0 vmid cpout cpump

* PFD outputs as ideal drives: dn from 1 ns, up from the step on, both reset together 404 ps after up
vup up 0 pulse(0 {vdd} {1n+step} 30p 30p 374p 2n)
vupb upb 0 pulse({vdd} 0 {1n+step} 30p 30p 374p 2n)
vdn dn 0 pulse(0 {vdd} 1n 30p 30p {374p+step} 2n)
vdnb dnb 0 pulse({vdd} 0 1n 30p 30p {374p+step} 2n)

* Loop filter, started at rest
vsense cpout vcp 0
xlpf vcp vtune 0 lpf
.ic v(vcp)={vstart} v(vtune)={vstart} v(xlpf.nz)={vstart} v(cpout)={vstart}

.option method=trap
.save v(vcp) v(xcp.dump) i(vsense) i(vvdd)
.control
set num_threads=1
tran 0.1p 48.5n 0 5p
* Print the charge into the filter and the average of dump - vcp in each cycle
let lagging = v(xcp.dump) - v(vcp)
let cycle = 0
while cycle < 24
  let begin = 0.5n + cycle * 2n
  let end = begin + 2n
  meas tran charge integ i(vsense) from=$&begin to=$&end
  meas tran lag avg lagging from=$&begin to=$&end
  let femto = charge * 1e15
  let milli = lag * 1e3
  echo "cycle $&cycle: $&femto fC into the filter, dump $&milli mV above vcp"
  let cycle = cycle + 1
end
meas tran supply avg i(vvdd) from=0.5n to=48.5n
let micro = -supply * 1e6
echo "pump supply $&micro uA"
.endc
.end
