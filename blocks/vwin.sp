* Control voltage window comparators
.subckt vwin vdd vss ib vctrl vlo vhi low high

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

.ends vwin
