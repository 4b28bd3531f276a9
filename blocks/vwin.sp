* Control voltage window comparators
.subckt vwin vdd vss ib vctrl vlo vhi low high outer_low outer_high

* Bias diode for the 20 uA reference
* gm/ID 9 at L=1u, Vgs near 0.45 V
xbd ib ib vss vss sg13_lv_nmos w=3.3u l=1u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS bias line, 10 uA
xpbn pb ib vss vss sg13_lv_nmos w=1.65u l=1u as=0.56p ad=0.56p ps=3.98u pd=3.98u
xpbd pb pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Low comparator, PMOS pair for inputs near 0.38 V
* 5 uA a side at L=0.5u, near weak inversion for gain and a small offset
xlp1 ld1 vlo lt vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp2 lraw vctrl lt vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Tail of 10 uA
xlpt lt pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Mirror load, L=1u for gain
xln1 ld1 ld1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2 lraw ld1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Square up low
xli1 lbuf lraw vdd vss sg13g2_inv_1
xli2 low lbuf vdd vss sg13g2_inv_1

* High comparator, NMOS pair for inputs near 0.77 V
xhn1 hd1 vhi ht vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhn2 hraw vctrl ht vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Tail of 10 uA
xhnt ht ib vss vss sg13_lv_nmos w=1.65u l=1u as=0.56p ad=0.56p ps=3.98u pd=3.98u
* Mirror load
xhp1 hd1 hd1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhp2 hraw hd1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Square up high
xhi1 high hraw vdd vss sg13g2_inv_1

* Outer levels
* A loop holds the ladder's middle tap at vhi, so each outer level is vhi times an rppd ratio and carries no
* mirror error. A copy of the bias current into the ladder read 6% high at tt and 10% apart over the corners,
* because the copies sit at other drain voltages than their diodes.
* tail of 5 uA, a quarter of the bias diode
xat at ib vss vss sg13_lv_nmos w=0.825u l=1u as=0.28p ad=0.28p ps=2.33u pd=2.33u
* NMOS pair for inputs near 0.77 V, 2.5 uA a side, L=1u for gain
xan1 ad1 vhi_tap at vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xan2 ag vhi at vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror load at the ladder source's density, so ag rests near ad1 and the systematic offset is small
xap1 ad1 ad1 vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xap2 ag ad1 vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ladder source of 5 uA, at the load's density
xas vhi_outer ag vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Miller capacitor of 0.5 pF splits the poles of ag and the ladder top
xac vhi_outer ac_zero cap_cmim w=18u l=18u
* nulling resistor of 14k, twice 1/gm of the source, moves the right-half-plane zero to the left
xaz ac_zero ag vss rppd w=1u l=54u
* 5 uA ladder in rppd of the bias ladder's width, squares from the bottom:
* 231.8 to the 0.30 V tap, 595.6 to the vhi tap, 656.8 to the 0.85 V top
xort vhi_outer vhi_tap vss rppd w=1u l=61.2u
xorm vhi_tap vlo_outer vss rppd w=1u l=363.8u
xorb vlo_outer vss vss rppd w=1u l=231.8u

* Outer low comparator, PMOS pair for inputs near 0.30 V
* 2.5 uA a side, the inner pair's current density
xop1 old1 vlo_outer olt vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xop2 olraw vctrl olt vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Tail of 5 uA, half the pb diode
xopt olt pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Mirror load at the inner load's density
xon1 old1 old1 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 olraw old1 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Second stage
* Drive an inverter through a gain stage at the load's density, so the flag turns where the pair balances.
* Taken straight to an inverter, olraw must move to its threshold and the offset was -5 to -10 mV.
xons ols olraw vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* source of 2.5 uA, a quarter of the pb diode
xops ols pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Square up outer low
xoli1 outer_low ols vdd vss sg13g2_inv_1

* Outer high comparator, NMOS pair for inputs near 0.85 V
* 2.5 uA a side, the inner pair's current density
xohn1 ohd1 vhi_outer oht vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xohn2 ohraw vctrl oht vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Tail of 5 uA, a quarter of the bias diode
xoht oht ib vss vss sg13_lv_nmos w=0.825u l=1u as=0.28p ad=0.28p ps=2.33u pd=2.33u
* Mirror load, wide enough that the pair keeps about 0.15 V across it at ss_hot
xohp1 ohd1 ohd1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xohp2 ohraw ohd1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Second stage
* As for outer low. Taken straight to an inverter, ohraw left an offset of 6 to 13 mV.
xohs ohs ohraw vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sink of 2.5 uA, an eighth of the bias diode
xohk ohs ib vss vss sg13_lv_nmos w=0.4125u l=1u as=0.14p ad=0.14p ps=1.51u pd=1.51u

* Square up outer high
xohi1 ohbuf ohs vdd vss sg13g2_inv_1
xohi2 outer_high ohbuf vdd vss sg13g2_inv_1

.ends vwin
