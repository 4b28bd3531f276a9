* Phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb lockwin

* Reference and feedback flip-flops
xfref qup qupn ref vdd rstd vdd vss sg13g2_dfrbp_1
xffb qdn qdnn fb vdd rstd vdd vss sg13g2_dfrbp_1

* Drive the pump switches
* inv_2 drives the pump's local switch drivers and the lock-window gates
xupo up qupn vdd vss sg13g2_inv_2
xupb upb qup vdd vss sg13g2_inv_2
xdno dn qdnn vdd vss sg13g2_inv_2
xdnb dnb qdn vdd vss sg13g2_inv_2

* Reset both flip-flops
xrst rstn up dn vdd vss sg13g2_nand2_1
* The flip-flop reset path alone gives over 300 ps of overlap at ff_cold, and two inverters add margin against a dead zone
xrdl1 rstd1 rstn vdd vss sg13g2_inv_1
xrdl2 rstd rstd1 vdd vss sg13g2_inv_1

* Sample the lagging side a fixed delay after each leading edge
* The delay sets the 100 ps lead threshold less the flip-flop's own setup time
xudl1 updl1 up vdd vss sg13g2_dlygate4sd1_1
xudl2 updl2 updl1 vdd vss sg13g2_inv_1
xudl3 updl updl2 vdd vss sg13g2_inv_1
xddl1 dndl1 dn vdd vss sg13g2_dlygate4sd1_1
xddl2 dndl2 dndl1 vdd vss sg13g2_inv_1
xddl3 dndl dndl2 vdd vss sg13g2_inv_1
xuplead uplead upleadn updl dnb vdd vdd vss sg13g2_dfrbp_1
xdnlead dnlead dnleadn dndl upb vdd vdd vss sg13g2_dfrbp_1

* Flag a cycle with either lead
xflag lockwin uplead dnlead vdd vss sg13g2_or2_1

* Wire to the pump
cw_up up vss {10f*wire}
cw_upb upb vss {10f*wire}
cw_dn dn vss {10f*wire}
cw_dnb dnb vss {10f*wire}

.ends pfd
