* CML divide-by-2

.subckt div2 vdd vss ib in_p in_n out_p out_n

* bias diode at 20 uA/um, gm/ID 10, sets the clock gate bias and every tail below
xm_ref ib ib ref_source vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4 kOhm, twelve times a latch source resistor, so the latch current scales with the clock device width
xr_ref ref_source vss vss rppd w=0.5u l=7.68u
* 150 fF keeps clock feedthrough off the bias node
xc_bias ib vss cap_cmim w=10u l=10u

* preamp tail, six unit fingers at the diode's Vgs, 220 uA with 0.29 V across it
xm_pre_tail pre_tail ib vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* preamp pair, gm/ID 9, gain near 2 so the clock edges are steep at 0.3 GHz
xm_pre_p pre_n in_p pre_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_pre_n pre_p in_n pre_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 1.7 kOhm loads, output CM near vdd - 0.3 V
xr_pre_p vdd pre_p vss rppd w=1u l=6.5u
xr_pre_n vdd pre_n vss rppd w=1u l=6.5u
cw_pre_p pre_p vss {2f*wire}
cw_pre_n pre_n vss {2f*wire}

* cross pair tail, three unit fingers, 108 uA
xm_cross_tail cross_tail ib vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
* cross pair gm R near 0.85, gain boost and a little hysteresis so a slow sine cannot race the latches
xm_cross_p pre_n pre_p cross_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_cross_n pre_p pre_n cross_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 295 fF coupling, 15 times the clock gate load
xc_clock_p pre_p clock_p cap_cmim w=14u l=14u
xc_clock_n pre_n clock_n cap_cmim w=14u l=14u
* 20 kOhm to the bias diode, 27 MHz corner, under the 75 MHz clock of the last stage at 0.3 GHz in
xr_clock_p clock_p ib vss rppd w=0.5u l=38u
xr_clock_n clock_n ib vss rppd w=0.5u l=38u

* 333 Ohm source resistor, 90 mV at rest, limits the latch current under a large clock
xr_master_source master_source vss vss rppd w=2u l=2.56u
* track device, 88 uA at rest, gm/ID 11
xm_master_track master_track clock_p master_source vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* hold device, 160 uA at rest, so both latches hold while the clock crosses
xm_master_hold master_hold clock_n master_source vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* input pair, small to load the other latch lightly, switched by its full swing
xm_master_in_p master_n out_n master_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_master_in_n master_p out_p master_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* cross-coupled pair, gm R near 1.6 in the hold phase
xm_master_latch_p master_n master_p master_hold vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_master_latch_n master_p master_n master_hold vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1.3 kOhm loads, output CM near vdd - 0.18 V and 0.5 V pp differential at 4 GHz in
xr_master_p vdd master_p vss rppd w=1u l=5u
xr_master_n vdd master_n vss rppd w=1u l=5u
cw_master_p master_p vss {3f*wire}
cw_master_n master_n vss {3f*wire}

* slave latch, sized as the master
xr_slave_source slave_source vss vss rppd w=2u l=2.56u
xm_slave_track slave_track clock_n slave_source vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm_slave_hold slave_hold clock_p slave_source vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm_slave_in_p out_n master_p slave_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_slave_in_n out_p master_n slave_track vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm_slave_latch_p out_n out_p slave_hold vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm_slave_latch_n out_p out_n slave_hold vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr_slave_p vdd out_p vss rppd w=1u l=5u
xr_slave_n vdd out_n vss rppd w=1u l=5u
cw_out_p out_p vss {3f*wire}
cw_out_n out_n vss {3f*wire}

.ends div2
