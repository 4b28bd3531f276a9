* txclk analog top level

.subckt txclk vin vdd vss ref clk_p clk_n band0 band1 band2 band3 coarse0 coarse1 fine0 fine1 fine2 fine3 fine4
+ icp0 icp1 icp2 vco_en preset fb lockwin vwin_low vwin_high pgood ready vwin_outer_low vwin_outer_high

* references and regulator
xbias vin vdd vss fine0 fine1 fine2 fine3 fine4 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo
+ vref vmid vlo vhi vfine ready bias
xldo vin vdd vss ib_ldo vref vdd18 pgood ldo

* oscillator, coil and output buffer
xvco vdd18 vss ib_vco vco_en vtune band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n vdd18 vss tankcoil
xbuf vdd18 vss ib_buf tank_p tank_n clk_p clk_n outbuf

* divide by 3 x 2 x 2 x 2
xilfd vdd18 vdd vss ib_ilfd tank_p tank_n coarse0 coarse1 vfine div3_p div3_n ilfd
xdiv1 vdd vss ib_div1 div3_p div3_n div6_p div6_n div2
xdiv2 vdd vss ib_div2 div6_p div6_n div12_p div12_n div2
xdiv3 vdd vss ib_div3 div12_p div12_n div24_p div24_n div2
xc2c vdd vss ib_c2c div24_p div24_n fb cml2cmos

* phase detector, pump, filter and window
xpfd vdd vss ref fb up upb dn dnb lockwin pfd
xcp vdd vss ib_cp up upb dn dnb icp0 icp1 icp2 preset vmid vcp cpump
xlpf vcp vtune vss lpf
xwin vdd vss ib_vwin vtune vlo vhi vwin_low vwin_high vwin_outer_low vwin_outer_high vwin

* wiring between blocks
* The tank runs about 150 um to the ILFD and the buffer, the divider
* outputs and fb about 50 um each; 0.1 fF/um on the upper metals.
cw_tank_p tank_p vss {15f*wire}
cw_tank_n tank_n vss {15f*wire}
cw_div3_p div3_p vss {5f*wire}
cw_div3_n div3_n vss {5f*wire}
cw_div6_p div6_p vss {5f*wire}
cw_div6_n div6_n vss {5f*wire}
cw_div12_p div12_p vss {5f*wire}
cw_div12_n div12_n vss {5f*wire}
cw_div24_p div24_p vss {5f*wire}
cw_div24_n div24_n vss {5f*wire}
cw_fb fb vss {5f*wire}
cw_vtune vtune vss {10f*wire}
.ends txclk
