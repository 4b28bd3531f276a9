* 12 GHz LC VCO

.subckt vco vdd18 vss ib en vtune band0 band1 band2 band3 tank_p tank_n

* Base bias divider
* The bases' level moves the frequency by 2 MHz/V of vdd18 at most, so it stays
* a divider of the rail, whose 4.6 kOhm source takes the 6.4 uA of base current.
* The top leg is split for the dump path's tap, 0.3 um shorter in all for the extra head.
* 0.26 kOhm puts the dump tap 20 mV below the rail and 0.33 V above vbase
xrl1 vdd18 dump_tap vss rppd w=1u l=0.72u
* The rest of the top leg
xrl6 dump_tap vbase vss rppd w=1u l=20.68u
xrl2 vbase vss vss rppd w=1u l=92.5u
xcd1 vbase vss cap_cmim w=20u l=20u

* Ladder current from ib
* A copy of the reference diode's 20 uA feeds the ladder, so each tap is a
* multiple of VBG by an rppd ratio and carries no share of vdd18. The copy's
* source sits 30 mV below the diode's, so it runs near 23 uA.
xmlm lad_m ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wide self-cascode on the same gate holds the copy's drain near 0.29 V
xmlc lad_c ib lad_m vss sg13_lv_nmos w=32u l=0.5u ng=4 as=6.12p ad=6.12p ps=39.4u pd=39.4u
* Shield, keeps the lv pair's drain below 1.5 V when ib is absent
xmls lad_x vdd18 lad_c vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1:1 mirror at the bias block's output size, vdsat near 0.2 V
xmpd lad_x lad_x vdd18 vdd18 sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xmpo vrep lad_x vdd18 vdd18 sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u

* Bias ladder
* 23 uA from ib, sized with 257 ohm/sq and 70 ohm of heads
xrl3 vrep var_tap vss rppd w=1u l=26.34u
xrl4 var_tap vsw vss rppd w=1u l=123.06u
xrl5 vsw vss vss rppd w=1u l=49.69u
xcd2 vrep vss cap_cmim w=20u l=20u
xcd4 vsw vss cap_cmim w=20u l=20u

* Varactor bias filter
* The tap carries 0.55 uV/rtHz at 1 MHz, mostly the bias block's current noise.
* Two sections of 200 kOhm and 8 pF (poles near 38 and 260 kHz) leave 8 nV/rtHz
* at 1 MHz and 1.6 nV/rtHz at 4 MHz, where the last resistor's own noise leads.
xrvf var_tap var_mid vss rppd w=0.5u l=385u
xcvf var_mid vss cap_cmim w=73u l=73u
xrvg var_mid vvar vss rppd w=0.5u l=385u
xcd3 vvar vss cap_cmim w=73u l=73u
* Filter bypass while en is low
* The slow pole needs about 30 us to settle to 0.1 %, so both resistors are
* shorted until the VCO is enabled, which comes after the ring's trim.
xsf1 var_tap en var_mid var_tap sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2 var_mid en vvar var_tap sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference diode
* 20 uA at 20 uA/um, Vgs near 0.5 V and gm/ID 7.6 at l=0.5u
xmref ib ib ref_src vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Replica of the enable switch at 1/200, gate on the 1.2 V tap
xmrep ref_src vrep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Start-up path for ib, off once the rail is up
* The replica conducts only once vdd18 rises, and until then ib would charge to vin. The clamp sinks ib
* near 0.6 V while vrep is low, and in operation its gate sits 0.6 V above ib. Its well is on ib.
xmclamp vss vrep ib ib sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail gate filter
* The tail's gate-drain capacitance pumps the diode node at twice the
* tank frequency and raises the mean tail current, so the tail gate is
* fed through 20 kOhm and held by 1 pF (20 ns).
xrtf ib tail_gate vss rppd w=0.5u l=38u
xctf tail_gate vss cap_cmim w=25.7u l=25.7u

* Tail source
* The tail runs whatever en does, and en steers its current at the drain, so vdd18
* carries the same load with the VCO on or off (doc/notes/vco-tail-steering.md).
* 200 x the diode for 4 mA, Vdsat near 0.15 V
xmtail emit tail_gate tail_src vss sg13_lv_nmos w=200u l=0.5u ng=200 as=38.3p ad=38p ps=279u pd=276u
* Source switch held on from the replica's gate level, 200 x the replica, drops 29 mV
xmen tail_src vrep vss vss sg13_lv_nmos w=100u l=0.13u ng=50 as=19.6p ad=19p ps=124u pd=119u

* Dump path
* While en is low a third emitter on the pair's emitter node takes the tail current
* straight from vdd18. Its base sits 0.17 to 0.31 V above the pair's bases, so the pair
* carries too little to start the tank. The tail's drain then sits 0.16 to 0.22 V above its
* running mean, and the extra current this draws partly stands in for the buffer's and the
* ILFD's extra draw while the tank swings.
* 5.3 kOhm beside the tap's 0.26 kOhm drops the dump's base by as much as the running
* pair's base current drops theirs (about 60, 160 and 20 mV at tt, ss_hot and ff_cold)
xrd dump_tap dump_level vss rppd w=1u l=20.2u
* hv, as it stands 1.78 V off en; 10 um keeps it well under the 5.3 kOhm, and with
* en high its 0.52 to 0.64 V of Vgs leaves 2 uA at ss_hot
xpd dump_base en dump_level vdd18 sg13_hv_pmos w=10u l=0.45u ng=2 as=2.72p ad=2.72p ps=15.36u pd=15.36u
* Holds the dump's base at vss against the off PMOS; hv, as the base sits 1.7 V high when en is low
xnd dump_base en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* One pair device's size takes the whole 4 mA, Vce near 1.05 V
xqd vdd18 dump_base emit vss npn13G2 Nx=2

* Cross-coupled pair
* Nx=2 runs the 4 mA peak near peak fT (300 GHz at 2 mA a device)
xqp tank_p base_p emit vss npn13G2 Nx=2
xqn tank_n base_n emit vss npn13G2 Nx=2

* Base coupling
* 200 fF passes 0.8 of the tank swing into about 50 fF of base
xccp tank_n base_p cap_cmim w=11.5u l=11.5u
xccn tank_p base_n cap_cmim w=11.5u l=11.5u
* Bases sit near 1.40 V, which holds the off device below 1.5 V of Vce
xrbp vbase base_p vss rppd w=0.5u l=19u
xrbn vbase base_n vss rppd w=0.5u l=19u

* Varactors
* The gate is AC-coupled and biased at 1.04 V, so every terminal stays
* within 1.5 V while vtune spans 0.30 to 0.85 V on the channel.
* 240 fF in series sets the varactor step to 34 fF a side
xcvp tank_p var_p cap_cmim w=12.63u l=12.63u
xcvn tank_n var_n cap_cmim w=12.63u l=12.63u
xrvp vvar var_p vss rppd w=0.5u l=38u
xrvn vvar var_n vss rppd w=0.5u l=38u
* l=0.2u gives 2.2:1 with Q above 8 at 12 GHz
xmvp vtune var_p vtune vss sg13_lv_nmos w=48u l=0.2u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.7u pd=57.1u
xmvn vtune var_n vtune vss sg13_lv_nmos w=48u l=0.2u ng=24 rfmode=1 as=9.72p ad=9.12p ps=61.7u pd=57.1u

* Fixed tank capacitance
* 232 fF across the tank sets the top of the range with the 0.4 nH coil, 18 fF below the schematic's
* former 250 fF for the drawn ILFD's extracted load on the tank
xcfix tank_p tank_n cap_cmim w=12.35u l=12.35u

* Band bit 0
* Switch nodes rest at 0.3 V, which gives 0.9 V of drive when on and
* keeps the off nodes clear of forward bias and of the 1.5 V limit.
* Bit 0 is drawn 5 % above half of bit 1 because its switch
* parasitics weigh more, which evens the 16 steps.
xcb0p tank_p sw0_p cap_cmim w=4.25u l=4.25u
xcb0n tank_n sw0_n cap_cmim w=4.25u l=4.25u
xrb0p vsw sw0_p vss rppd w=0.5u l=76u
xrb0n vsw sw0_n vss rppd w=0.5u l=76u
* Ron near 62 ohm at 0.9 V drive, Q near 15 with 27 fF
xmb0 sw0_p band0 sw0_n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* Band bit 1
xcb1p tank_p sw1_p cap_cmim w=5.86u l=5.86u
xcb1n tank_n sw1_n cap_cmim w=5.86u l=5.86u
xrb1p vsw sw1_p vss rppd w=0.5u l=76u
xrb1n vsw sw1_n vss rppd w=0.5u l=76u
* Twice bit 0, 19 fF a side per step at 12 GHz
xmb1 sw1_p band1 sw1_n vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* Band bit 2
xcb2p tank_p sw2_p cap_cmim w=8.21u l=8.21u
xcb2n tank_n sw2_n cap_cmim w=8.21u l=8.21u
xrb2p vsw sw2_p vss rppd w=0.5u l=76u
xrb2n vsw sw2_n vss rppd w=0.5u l=76u
* Four times bit 0
xmb2 sw2_p band2 sw2_n vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u

* Band bit 3
xcb3p tank_p sw3_p cap_cmim w=11.53u l=11.53u
xcb3n tank_n sw3_n cap_cmim w=11.53u l=11.53u
xrb3p vsw sw3_p vss rppd w=0.5u l=76u
xrb3n vsw sw3_n vss rppd w=0.5u l=76u
* Eight times bit 0
xmb3 sw3_p band3 sw3_n vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.5p ad=24.3p ps=149u pd=140u

* Wiring
cw_tank_p tank_p vss {10f*wire}
cw_tank_n tank_n vss {10f*wire}
cw_emit emit vss {5f*wire}

.ends vco
