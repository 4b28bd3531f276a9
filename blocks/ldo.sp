* 1.8 V regulator

.subckt ldo vin vdd vss ib vref vout pgood

* Reference currents
* 20 uA from the bias block at gm/ID 10
xni ib ib vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnr pref ib vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpr pref pref vin vin sg13_hv_pmos w=20u l=2u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u

* Soft start
* The amplifier sees vref through a 0.5 us filter, so the rail follows the bias start-up without overshoot. Without
* the start-up boost below, the zero capacitor charged past its no-load level while the rail was still held in the
* driver's dead zone, and through this filter the rail reached 1.907 V at no load at ss_hot.
xrss vref vref_soft vss rppd w=0.5u l=192u
xcss vref_soft vss cap_cmim w=58u l=58u

* Error amplifier
* split tails of 40 uA, so the degeneration resistor carries no DC current
xpt1 amp_s1 pref vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
xpt2 amp_s2 pref vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
* 40k sets Gm to 20 uS while the tails slew the zero capacitor at 0.4 V/us
xrd amp_s1 amp_s2 vss rppd w=0.5u l=77u
* pair at gm/ID 20
xpa amp_load vref_soft amp_s1 amp_s1 sg13_hv_pmos w=80u l=1u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xpb amp_out fb amp_s2 amp_s2 sg13_hv_pmos w=80u l=1u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
* cascoded mirror for a DC gain near 1000
xna load_mid amp_load vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xnb out_mid amp_load vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xnac amp_load mirror_bias load_mid vss sg13_hv_nmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xnbc amp_out mirror_bias out_mid vss sg13_hv_nmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* narrow diode at 5 uA, one vdsat above the mirror gate
xpmb mirror_bias pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnmb mirror_bias mirror_bias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Hold the gain above the zero to 0.12 V/V. More loop gain at 10 MHz arrives late in phase and adds ripple.
xrz amp_out amp_zero vss rppd w=0.5u l=12u
* zero at 240 kHz
xcz amp_zero vss cap_cmim w=266u l=266u

* Start-up boost
* A second pair starves the amplifier's mirror while fb lies about 20 mV or more below vref_soft, which lifts
* amp_out as a larger Gm would and fades as the rail nears its target. Its fb-side current must first exceed a
* sink 16% above the balanced half-tail, so in regulation the output device is off and the loop is unchanged.
* Sink from amp_load rather than source into amp_out, so that amp_out sees no device on vin.
* 10 uA tail from a diode of its own
xnbb boost_bias ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpbb boost_bias boost_bias vin vin sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpbt boost_tail boost_bias vin vin sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pair at gm/ID 20, the vref side dumped to vss
xpbr vss vref_soft boost_tail boost_tail sg13_hv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
xpbf boost_x fb boost_tail boost_tail sg13_hv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
* 5.8 uA threshold
xnbh boost_x ib vss vss sg13_hv_nmos w=2.9u l=2u as=0.99p ad=0.99p ps=6.48u pd=6.48u
* Mirror the excess 16 times. Both devices are short and narrow, so the output adds little drain capacitance to
* amp_load, where a 40 um long-channel copy cost 0.03 dB of supply rejection at 10 MHz.
xnbd boost_x boost_x vss vss sg13_hv_nmos w=0.32u l=0.5u as=0.109p ad=0.109p ps=1.32u pd=1.32u
xnbo amp_load boost_x vss vss sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Gate driver
* 60 uA at no load to 2.5 mA at full load, degenerated to 5 mS at the top
xnd driver_drain amp_out driver_source vss sg13_hv_nmos w=600u l=0.5u ng=30 as=105.4p ad=105.4p ps=630.5u pd=630.5u
xrs driver_source vss vss rppd w=4u l=2.3u
* The cascode keeps gate ripple off the driver drain, where Cgd would couple it into amp_out.
xnc gate cascode_bias driver_drain vss sg13_hv_nmos w=400u l=0.5u ng=20 as=71.4p ad=71.4p ps=427.1u pd=427.1u
* cascode bias, two diodes at 5 uA
xpcb cascode_bias pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xncb1 cascode_bias cascode_bias cascode_mid vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncb2 cascode_mid cascode_mid vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccb cascode_bias vss cap_cmim w=36.5u l=36.5u
* Diode at 1/8 of the pass device, so the gate follows vin ripple. Its conductance must swamp the
* gate-drain overlap of the pass device, which pulls the gate toward the quiet output.
xpd gate gate vin vin sg13_hv_pmos w=1250u l=0.8u ng=50 as=216.8p ad=216.8p ps=1292u pd=1292u

* Pass device
* vdsat 0.29 V at 20 mA and ss_hot, 0.8 um long for 840 ohm at the 2.325 V trough
xpass vout gate vin vin sg13_hv_pmos w=10000u l=0.8u ng=500 as=1703p ad=1703p ps=1.019e+04u pd=1.019e+04u
* 800 pF, 16 ohm at 10 MHz
xco vout vss cap_cmim w=730u l=730u

* Feedback divider
* 100 uA, taps at 0.975 and 1.025 of the rail for pgood
xr1 vout tap_high vss rppd w=2u l=67.45u
xr2 tap_high fb vss rppd w=2u l=1.55u
xr3 fb tap_low vss rppd w=2u l=1.46u
xr4 tap_low vss vss rppd w=2u l=67.54u
* 400 uA bleed keeps the no-load gate pole above the crossover
xrb vout vss vss rppd w=4u l=69.2u

* Undervoltage comparator
* tail and load 5 uA, pair at gm/ID 15
xput uv_tail pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpu1 uv_load vref uv_tail uv_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu2 uv_x tap_high uv_tail uv_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnu1 uv_load uv_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu2 uv_x uv_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnu3 uv_ok uv_x vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu3 uv_ok pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Overvoltage comparator
* as the undervoltage comparator
xpot ov_tail pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpo1 ov_load tap_low ov_tail ov_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo2 ov_x vref ov_tail ov_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xno1 ov_load ov_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno2 ov_x ov_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno3 ov_ok ov_x vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo3 ov_ok pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Reference check
* A copy of ib into rppd sits at 0.975 of the final vref, because both scale as VBG over an rppd ratio.
* pgood waits until vref passes it, so a reference that still settles behind its filter is not reported good.
xpbs ref_sense pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrbs ref_sense vss vss rppd w=0.5u l=333u
* as the undervoltage comparator
xprt ref_tail pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpr1 ref_load ref_sense ref_tail ref_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr2 ref_x vref ref_tail ref_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnr1 ref_load ref_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr2 ref_x ref_load vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr3 ref_ok ref_x vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr3 ref_ok pref vin vin sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Power good
* The three comparators pull down through one hv stack, which leaves no floating lv node.
xng1 good_n uv_ok good_1 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xng2 good_1 ov_ok good_2 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xng3 good_2 ref_ok good_3 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Limit the pull-down to 4 uA against the 2 uA pull-up, so 3 pF on good_n rejects start-up glitches under 1 us.
xng4 good_3 ib vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Return the 3 pF to vdd, so good_n starts at vdd and pgood low whichever supply comes first. Returned to vss,
* good_n started at 0 V with vdd first, and pgood stayed high until the 2 uA pull-up had charged it.
xcgn good_n vdd cap_cmim w=45u l=45u
* weak pull-up, about 2 uA
xpg good_n vss vdd vdd sg13_lv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xig pgood good_n vdd vss sg13g2_inv_1

.ends ldo
