* Charge pump with replica matching
.subckt cpump_ota vdd vss nb pb inp inn out

* NMOS pair for the upper half of the input range
* 5 uA a side at L=0.5u sits near gm/ID 17 for a low offset
xn1 dn1 inp tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 out inn tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Tail of 10 uA, half the 20 uA bias diode
xn3 tn nb vss vss sg13_lv_nmos w=1.65u l=1u as=0.56p ad=0.56p ps=3.98u pd=3.98u
* Mirror load, L=1u for gain
xp1 dn1 dn1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 out dn1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS pair for the lower half of the input range
xp3 dp1 inp tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4 out inn tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Tail of 10 uA from the PMOS bias line
xp5 tp pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Mirror load
xn4 dp1 dp1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 out dp1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cpump_ota

.subckt cpump_dump vdd vss nb pb ref out

* Input stage, the matching amplifier with its inputs swapped for the inverting output stage
xin vdd vss nb pb out ref gate cpump_ota

* Output stage, 80 uA
* A PMOS output holds the gate near the PMOS mirror's level, which leaves the NMOS pair room at out = 0.85 V.
* An NMOS output, with its gate near 0.5 V, left dump 96 mV low there. L=0.5u keeps the gate load small.
xon out gate vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.8p ad=2.8p ps=22u pd=22u
* Eight 10 uA bias fingers. A 200 ps error steers about 16 uA at ff_cold, and the rest of the current
* raises the output stage's gm, which puts the pole on the dump capacitor well above the crossover.
xop out nb vss vss sg13_lv_nmos w=13.2u l=1u ng=8 as=2.4p ad=2.4p ps=18u pd=18u

* Miller compensation
* 0.5 pF over the input stage's 85 uS a pair sets the crossover near 27 MHz with one pair on, twice that with both.
* The 4 kOhm in series puts the zero in the left half plane.
xcc gate comp cap_cmim w=18.25u l=18.25u
xrz comp out vss rppd w=1u l=15.3u
.ends cpump_dump

.subckt cpump vdd vss ib up upb dn dnb icp0 icp1 icp2 preset vmid out

* Bias diode for the 20 uA reference, two 10 uA fingers
* gm/ID 9 at L=1u (Vgs near 0.45 V) leaves 0.25 V for the down sources at out = 0.30 V
xbd ib ib sb vss sg13_lv_nmos w=3.3u l=1u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* Series switch matching the bank's own source switches
xbs sb vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5.4u pd=5.4u

* Invert preset
xpre presetb preset vdd vss sg13g2_inv_1

* Down current bank, 10 uA a finger
* Every bank finger is 1.65u wide so that the replica scales by finger count alone
* 8 fixed fingers give 80 uA, so that the table's code 2 (120 uA) puts the loop bandwidth near 4 MHz with the
* VCO's settled gain at its lock points; 140 uA took ss_hot to the 5.2 MHz limit
xd0 sn ib sd0 vss sg13_lv_nmos w=13.2u l=1u ng=8 as=2.4p ad=2.4p ps=18u pd=18u
xs0 sd0 vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.8p ad=2.8p ps=21u pd=21u
* Code bits add 20, 40 and 80 uA
xd1 sn ib sd1 vss sg13_lv_nmos w=3.3u l=1u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs1 sd1 icp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5.4u pd=5.4u
xd2 sn ib sd2 vss sg13_lv_nmos w=6.6u l=1u ng=4 as=1.2p ad=1.2p ps=9u pd=9u
xs2 sd2 icp1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u
xd3 sn ib sd3 vss sg13_lv_nmos w=13.2u l=1u ng=8 as=2.4p ad=2.4p ps=18u pd=18u
xs3 sd3 icp2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.8p ad=2.8p ps=21u pd=21u

* Replica down bank at half the main bank, 4 fixed fingers for the main bank's 8
xr0 rn ib rd0 vss sg13_lv_nmos w=6.6u l=1u ng=4 as=1.2p ad=1.2p ps=9u pd=9u
xq0 rd0 vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u
xr1 rn ib rd1 vss sg13_lv_nmos w=1.65u l=1u as=0.56p ad=0.56p ps=3.98u pd=3.98u
xq1 rd1 icp0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 rn ib rd2 vss sg13_lv_nmos w=3.3u l=1u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xq2 rd2 icp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5.4u pd=5.4u
xr3 rn ib rd3 vss sg13_lv_nmos w=6.6u l=1u ng=4 as=1.2p ad=1.2p ps=9u pd=9u
xq3 rd3 icp2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

* Up source, gate set by the matching loop
* 88u at L=0.5u carries 280 uA at |Vgs| 0.55 V and stays saturated with 0.15 V across it, so the 220 uA
* of code 7 leaves it more headroom
xup sp vbp vdd vdd sg13_lv_pmos w=88u l=0.5u ng=8 as=15p ad=15p ps=110u pd=110u

* Replica up source at half, same finger width
xur rp vbp vdd vdd sg13_lv_pmos w=44u l=0.5u ng=4 as=7.5p ad=7.5p ps=55u pd=55u

* Drive the up steering gates make-before-break
* These gates fall fast and rise slowly, so both switches conduct while the current changes path.
* Any gap lets the up source charge sp, and that charge lands on out.
* 2u pulls about 40 fF of switch gate below the 0.37 V turn-on point in 50 ps (700 uA)
xkud_n gud upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The out side is a NAND with presetb, 2.5u over an 8u foot to act like the 2u single device
xkuo_n guo up kuo vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xkuo_g kuo presetb vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 0.6u (100 uA) needs about 130 ps to lift the same gate past 0.37 V, so the outgoing switch stays on
xkuo_p guo up vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkud_p gud upb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Minimum size holds the out switch off during preset
xkuo_h guo presetb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Up steering
* 16u keeps the drop near 60 mV at 280 uA, the headroom left at out = 0.85 V and vdd = 1.14 V
xsu1 out guo sp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.1p ad=3.1p ps=21u pd=21u
xsu2 dump gud sp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.1p ad=3.1p ps=21u pd=21u

* Drive the down steering gates make-before-break
* The NMOS switches conduct only above about 0.8 V, so these gates rise fast and fall slowly.
* 2u (350 uA) lifts about 15 fF of switch gate past 0.8 V in 35 ps
xkdd_p gdd dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The out side is a NOR with preset. 2.3u under an 8u head was trimmed for zero net charge at 200 uA.
xkdo_p gdo dnb kdo vdd sg13_lv_pmos w=2.3u l=0.13u as=0.782p ad=0.782p ps=5.28u pd=5.28u
xkdo_g kdo preset vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* Minimum width (50 uA) takes about 110 ps to pull the gate below 0.8 V
xkdo_n gdo dnb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkdd_n gdd dn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Minimum size holds the out switch off during preset
xkdo_h gdo preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Down steering
* 6u gives the same drop as the up side with twice the mobility
xsd1 out gdo sn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=8u pd=8u
xsd2 dump gdd sn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=8u pd=8u

* Replica switches, always on, half the steering switches
xrsu rep vss rp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.6p ad=1.6p ps=10u pd=10u
xrsd rep vdd rn vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Amplifier bias, 20 uA into a PMOS diode
xpbn pb ib sbp vss sg13_lv_nmos w=3.3u l=1u as=1.12p ad=1.12p ps=7.28u pd=7.28u
xpbs sbp vdd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbd pb pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Match the up source to the down source at the output voltage
xmatch vdd vss ib pb rep out vbp cpump_ota
* The up source gate area and 2 pF to vdd set the dominant pole of the matching loop
xcbp vdd vbp cap_cmim w=36.5u l=36.5u

* Hold the dump node at the output voltage
xbuf vdd vss ib pb out dump cpump_dump
* 1 pF on the dump node, so that the amplifier's output pole lies well above its crossover
* A 200 ps error's 24 fC steps it by 24 mV, which the amplifier takes out within a few cycles.
xcdump dump vss cap_cmim w=25.8u l=25.8u

* Preset switch to vmid
* Both sources keep running into dump during preset, so the matching loop needs no recovery at release.
* 10u and 20u give about 450 ohm at mid-rail, enough once both out switches are off
xtn out preset vmid vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2p ad=2p ps=14u pd=14u
xtp out presetb vmid vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=4p ps=26u pd=26u

* Wire
cw_out out vss {20f*wire}
cw_dump dump vss {10f*wire}
cw_vbp vbp vss {10f*wire}
cw_guo guo vss {3f*wire}
cw_gud gud vss {3f*wire}
cw_gdo gdo vss {3f*wire}
cw_gdd gdd vss {3f*wire}

.ends cpump
