* Injection-locked ring divide-by-3

.subckt ilfd_stage vdd18 vss in_p in_n out_p out_n tail tank_p tank_n vfine insert0 insert1 tap1 tap2 tap3 tap4

* Steer the tail current
* Nx=2 keeps Vbe at 0.82 V for 0.54 mA a side, which leaves 0.17 V for the tail
xqp out_p in_p emitter vss npn13G2 Nx=2
xqn out_n in_n emitter vss npn13G2 Nx=2

* Mirror the tail from ib
* 60 times the ib diode, gm/ID 13.5 and Vdsat 0.16 V at 1.08 mA
xmtail emitter tail vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=22.1p ad=20.4p ps=139u pd=128u

* Load each side from vdd18, bulk on source in its own p-well
* Vov 0.36 V at 0.54 mA gives 1/gm of 350 ohm and a ring common mode of 0.99 V
xmlp vdd18 gate_p out_p out_p sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.4u pd=5.68u
xmln vdd18 gate_n out_n out_n sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.4u pd=5.68u

* Couple the tank into the load gates
* 54 fF passes 89% of the tank swing to the gate
xcip tank_p gate_p cap_cmim w=6u l=6u
xcin tank_n gate_n cap_cmim w=6u l=6u
* 10 kohm to vdd18, corner near 250 MHz
xrgp vdd18 gate_p vss rppd w=0.5u l=20u
xrgn vdd18 gate_n vss rppd w=0.5u l=20u

* Tune with four varactor segments at staggered gate bias
* Each segment turns over in its own quarter of the vfine range to keep the fine steps even.
* 64 fF coupling, well above the varactor so that little of its range is lost
xcv1p out_p varactor1_p cap_cmim w=6.53u l=6.53u
xcv1n out_n varactor1_n cap_cmim w=6.53u l=6.53u
xcv2p out_p varactor2_p cap_cmim w=6.53u l=6.53u
xcv2n out_n varactor2_n cap_cmim w=6.53u l=6.53u
xcv3p out_p varactor3_p cap_cmim w=6.53u l=6.53u
xcv3n out_n varactor3_n cap_cmim w=6.53u l=6.53u
xcv4p out_p varactor4_p cap_cmim w=6.53u l=6.53u
xcv4n out_n varactor4_n cap_cmim w=6.53u l=6.53u
* 5.2 kohm gives a 0.4 ns time constant after a common-mode step
xrv1p tap1 varactor1_p vss rppd w=0.5u l=10u
xrv1n tap1 varactor1_n vss rppd w=0.5u l=10u
xrv2p tap2 varactor2_p vss rppd w=0.5u l=10u
xrv2n tap2 varactor2_n vss rppd w=0.5u l=10u
xrv3p tap3 varactor3_p vss rppd w=0.5u l=10u
xrv3n tap3 varactor3_n vss rppd w=0.5u l=10u
xrv4p tap4 varactor4_p vss rppd w=0.5u l=10u
xrv4n tap4 varactor4_n vss rppd w=0.5u l=10u
* 2.4 um2 each, four make the fine range a little wider than one coarse step
xmv1p vfine varactor1_p vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv1n vfine varactor1_n vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv2p vfine varactor2_p vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv2n vfine varactor2_n vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv3p vfine varactor3_p vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv3n vfine varactor3_n vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv4p vfine varactor4_p vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u
xmv4n vfine varactor4_n vfine vfine sg13_lv_nmos w=4.8u l=0.5u ng=2 rfmode=1 as=1.63p ad=0.816p ps=11u pd=5.48u

* Switch coarse bit 0
* 56 fF a side, just under the fine range so that adjacent bands overlap
xc0p out_p switch0_p cap_cmim w=6.11u l=6.11u
xc0n out_n switch0_n cap_cmim w=6.11u l=6.11u
* 82 ohm on, about a ninth of the MIM reactance at 4 GHz
xms0 switch0_p insert0 switch0_n vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14u pd=9.36u
* 21 kohm holds the plates at vss while the switch is off
xr0p switch0_p vss vss rppd w=0.5u l=40u
xr0n switch0_n vss vss rppd w=0.5u l=40u

* Switch coarse bit 1
* Twice bit 0
xc1p out_p switch1_p cap_cmim w=8.64u l=8.64u
xc1n out_n switch1_n cap_cmim w=8.64u l=8.64u
* Twice the bit 0 switch
xms1 switch1_p insert1 switch1_n vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.7u
* 21 kohm holds the plates at vss while the switch is off
xr1p switch1_p vss vss rppd w=0.5u l=40u
xr1n switch1_n vss vss rppd w=0.5u l=40u

* Add the fixed load
* 60 fF a side: the drawn block adds about 22 fF of wiring and 20 fF of isolated-well junction to each
* ring node, and with 85 fF its top code ran 6% under 4 GHz at ss_hot on the extraction
xcfp out_p vss cap_cmim w=6.32u l=6.32u
xcfn out_n vss cap_cmim w=6.32u l=6.32u

.ends ilfd_stage


.subckt ilfd vdd18 vdd vss ib tank_p tank_n coarse0 coarse1 vfine out_p out_n

* Sink the reference current
* 20 uA at Vgs 0.54 V, same length as the tails
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Invert the coarse bits so that a higher code runs faster
* Minimum inverters, they only hold the switch gates
xmi0n insert0 coarse0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi0p insert0 coarse0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1n insert1 coarse1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p insert1 coarse1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias the varactor gates from a ladder
* Taps at 0.33, 0.44, 0.55 and 0.66 of vdd18, 60 kohm and 30 uA in all
xrl5 vdd18 tap4 vss rppd w=0.5u l=19.8u
xrl4 tap4 tap3 vss rppd w=0.5u l=6.2u
xrl3 tap3 tap2 vss rppd w=0.5u l=6.2u
xrl2 tap2 tap1 vss rppd w=0.5u l=6.2u
xrl1 tap1 vss vss rppd w=0.5u l=19.3u

* Close the ring of three inverting stages
xs1 vdd18 vss ring3_p ring3_n ring1_p ring1_n ib tank_p tank_n vfine insert0 insert1 tap1 tap2 tap3 tap4 ilfd_stage
xs2 vdd18 vss ring1_p ring1_n ring2_p ring2_n ib tank_p tank_n vfine insert0 insert1 tap1 tap2 tap3 tap4 ilfd_stage
xs3 vdd18 vss ring2_p ring2_n ring3_p ring3_n ib tank_p tank_n vfine insert0 insert1 tap1 tap2 tap3 tap4 ilfd_stage

* Tap stage 3 for the output
* 250 fF passes 90% of the ring swing into about 30 fF of divider input
xcop ring3_p out_p cap_cmim w=12.9u l=12.9u
xcon ring3_n out_n cap_cmim w=12.9u l=12.9u

* Bias the output near vdd - 0.25 V
* 5.2 and 19.8 kohm divider, 50 uA from vdd
xrtop vdd out_bias vss rppd w=0.5u l=10u
xrbot out_bias vss vss rppd w=0.5u l=38u
* 5.2 kohm, well above the 160 ohm of the coupling MIM at 4 GHz
xrop out_bias out_p vss rppd w=0.5u l=10u
xron out_bias out_n vss rppd w=0.5u l=10u

.ends ilfd
