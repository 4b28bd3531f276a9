* txclk loop on behavioural blocks
* Development deck, outside signoff: the oscillator and divider chain are one XSPICE
* oscillator at f/24, the PFD is XSPICE flip-flops and the pump two controlled sources.
* It fixes the loop filter and the run length before the transistor blocks are swapped in.

.param fvco0=12e9
.param kvco=350e6
.param v0=0.575
.param icp=200e-6
.param tstep=300n
.param stepps=200p

* reference: 500 MHz through 50 ohm, 60 ps edges, one 200 ps phase step
vref refs 0 pulse(0 1.2 0 60p 60p 940p 2n)
vrefd refsd 0 pulse(0 1.2 {stepps} 60p 60p 940p 2n)
bsel refsel 0 v = time < tstep ? v(refs) : v(refsd)
rref refsel refa 50
cref refa 0 10f
aref [refa] [refd] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* oscillator and divide-by-24
aosc vtune fbd osc
.model osc d_osc(cntl_array=[-1 3] freq_array=[{(fvco0+kvco*(-1-v0))/24} {(fvco0+kvco*(3-v0))/24}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* phase-frequency detector
aone one_ hi
.model hi d_pullup
aup one_ refd null rst up upn dff
adn one_ fbd null rst dn dnn dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
arst [up dn] rst and
.model and d_and(rise_delay=150p fall_delay=20p)

* pump
abr [up dn fbd] [upa dna fba] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
gup 0 vcp cur='icp*v(upa)/1.2'
gdn vcp 0 cur='icp*v(dna)/1.2'

* loop filter
r1 vcp n1 6k
c1 n1 0 60p
c2 vcp 0 1p
r3 vcp vtune 2k
c3 vtune 0 1p

.ic v(vcp)=0.58 v(n1)=0.58 v(vtune)=0.58
.option method=trap
.tran 5p 600n uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(refa) v(fba) v(vtune)
.endc
.end
