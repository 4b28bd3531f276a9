* Centre-tapped tank coil

.subckt tankcoil p n ct vss

* 0.4 nH differential, 0.2 nH a half, scaled by the coil corner
l_half_p p mid_p {0.2n*coil}
l_half_n n mid_n {0.2n*coil}

* Series loss 1.48 ohm a half, Q near 10.2 alone at 12 GHz
r_half_p mid_p ct 1.48
r_half_n mid_n ct 1.48

* Oxide to substrate at each end
c_ox_p p sub_p 8f
c_ox_n n sub_n 8f

* Substrate loss brings the coil Q to 10 at 12 GHz
r_sub_p sub_p vss 400
r_sub_n sub_n vss 400

.ends tankcoil
