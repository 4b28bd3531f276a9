* Phase-frequency detector

* NAND with its stack node held
* A stack node left floating when both NMOS turn off is pumped below ground by their gate
* charge, and the upper device then sees vdd plus that undershoot. A PMOS holds the node
* at vdd while b is low, so it is driven in both states.
.subckt pfd_nand2 y a b vdd vss
* Output-side NMOS, input a
* 0.84u in a stack of two pulls down like a single 0.42u device
xna y a mid vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
* Ground-side NMOS, input b
xnb mid b vss vss sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
* 0.84u PMOS rises about as fast as the stack falls
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
* Hold the stack node at vdd while b is low
* 0.42u recharges the node within one gate delay after b falls
xpk mid b vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
.ends pfd_nand2

.subckt pfd_inv y a vdd vss
* Minimum NMOS, PMOS twice as wide for equal edges
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
.ends pfd_inv

.subckt pfd_drv y a vdd vss
* Two fingers as in the kit's inv_2, for the pump's switch drivers and the lock window
xn y a vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.281p ad=0.503p ps=2.24u pd=4.32u
xp y a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.426p ad=0.762p ps=3u pd=5.84u
.ends pfd_drv

.subckt pfd_clkin y a vdd vss
* The kit flip-flop's clock and output inverter, 0.74u and 1.12u
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
.ends pfd_clkin

* Rising-edge flip-flop with its data input tied high, cleared by rstb
.subckt pfd_ff clk rstb q qb vdd vss

* Arm while clk is low, disarm on reset
xarm arm clk armb vdd vss pfd_nand2
xarmb armb rstb arm vdd vss pfd_nand2

* Set on the clock edge when armed
xset setb clk arm vdd vss pfd_nand2

* Hold the output, reset dominant once the set is withdrawn
* The latch's own nodes drive the ground-side inputs. On an output-side input, q or qb sat
* under a conducting channel whose both ends swung, and was lifted 0.2 V above vdd.
xq q setb qb vdd vss pfd_nand2
xqb qb rstb q vdd vss pfd_nand2
.ends pfd_ff

* Rising-edge D flip-flop of two NAND latches
.subckt pfd_dff clk d q qb vdd vss

* Invert the clock for the master
xclkb clkb clk vdd vss pfd_inv

* Master, open while clk is low
xma ma d clkb vdd vss pfd_nand2
xmb mb ma clkb vdd vss pfd_nand2
xm m ma mn vdd vss pfd_nand2
xmn mn mb m vdd vss pfd_nand2

* Slave, open while clk is high
xsa sa m clk vdd vss pfd_nand2
xsb sb sa clk vdd vss pfd_nand2
xq q sa qb vdd vss pfd_nand2
xqb qb sb q vdd vss pfd_nand2
.ends pfd_dff

.subckt pfd vdd vss ref fb up upb dn dnb lockwin

* Buffer the clocks
* The first inverter presents the kit flip-flop's clock load to ref and fb, and the pair
* brings the edge-to-up delay close to the kit PFD's
* The second drives four NAND inputs with a sharp edge
xrefi refi ref vdd vss pfd_clkin
xrefb refb refi vdd vss pfd_drv
xfbi fbi fb vdd vss pfd_clkin
xfbb fbb fbi vdd vss pfd_drv

* Reference and feedback flip-flops
xfref refb rstb qup qupb vdd vss pfd_ff
xffb fbb rstb qdn qdnb vdd vss pfd_ff

* Drive the pump switches
* upb and dnb follow up and dn by one gate at both edges, as with the kit flip-flop's two
* outputs, because the pump's make-before-break drivers were trimmed to that order
* The first inverters are the kit flip-flop's output size, so the skew between the two matches it
xupi upi qup vdd vss pfd_clkin
xupo up upi vdd vss pfd_drv
xupbi upbi upi vdd vss pfd_clkin
xupb upb upbi vdd vss pfd_drv
xdni dni qdn vdd vss pfd_clkin
xdno dn dni vdd vss pfd_drv
xdnbi dnbi dni vdd vss pfd_clkin
xdnb dnb dnbi vdd vss pfd_drv

* Reset both flip-flops
* The flip-flops clear through up to four gates, which alone hold the reset above 200 ps at ff_cold
xrst rstb up dn vdd vss pfd_nand2

* Sample the lagging side a fixed delay after each leading edge
* The delay sets the 100 ps lead threshold less the flip-flop's own setup time
xudl1 updl1 up vdd vss sg13g2_dlygate4sd1_1
xudl2 updl2 updl1 vdd vss sg13g2_inv_1
xudl3 updl3 updl2 vdd vss sg13g2_inv_1
* Two more inverters than with the kit flip-flops keep the threshold above 100 ps at ff_cold
xudl4 updl4 updl3 vdd vss pfd_inv
xudl5 updl updl4 vdd vss pfd_inv
xddl1 dndl1 dn vdd vss sg13g2_dlygate4sd1_1
xddl2 dndl2 dndl1 vdd vss sg13g2_inv_1
xddl3 dndl3 dndl2 vdd vss sg13g2_inv_1
xddl4 dndl4 dndl3 vdd vss pfd_inv
xddl5 dndl dndl4 vdd vss pfd_inv
xuplead updl dnb uplead upleadb vdd vss pfd_dff
xdnlead dndl upb dnlead dnleadb vdd vss pfd_dff

* Flag a cycle with either lead
xflag lockwin upleadb dnleadb vdd vss pfd_nand2

* Wire to the pump
cw_up up vss {10f*wire}
cw_upb upb vss {10f*wire}
cw_dn dn vss {10f*wire}
cw_dnb dnb vss {10f*wire}

.ends pfd
