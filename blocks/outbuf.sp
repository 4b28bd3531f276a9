* 12 GHz CML output buffer

.subckt outbuf vdd18 vss ib in_p in_n out_p out_n

* Base bias at 1.30 V
* 60 uA in the ladder holds the tap against 9 uA of base current
xrbt vdd18 vbias vss rppd w=1u l=27.9u
xrbb vbias vss vss rppd w=1u l=84.1u
xcbd vbias vss cap_cmim w=20u l=20u

* Input coupling
* 100 fF into about 50 fF of base passes 2/3 of the tank swing and
* keeps the tank common mode near 1.8 V away from the bases.
xcip in_p base_p cap_cmim w=8.1u l=8.1u
xcin in_n base_n cap_cmim w=8.1u l=8.1u
xrbp vbias base_p vss rppd w=0.5u l=19u
xrbn vbias base_n vss rppd w=0.5u l=19u

* Switching pair
* Nx=2 switches 6 mA near peak fT
xqp out_n base_p emit vss npn13G2 Nx=2
xqn out_p base_n emit vss npn13G2 Nx=2

* Loads
* 100 ohm with 100 fF of load and 30 fF of collector sets a 12 GHz pole
xrlp vdd18 out_p vss rppd w=8u l=3u
xrln vdd18 out_n vss rppd w=8u l=3u

* Reference diode
* 20 uA at 20 uA/um, Vgs near 0.5 V
xmref ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail source
* 300 x the diode for 6 mA
xmtail emit ib vss vss sg13_lv_nmos w=300u l=0.5u ng=300 as=57.3p ad=57p ps=417u pd=414u

* Wiring
cw_out_p out_p vss {5f*wire}
cw_out_n out_n vss {5f*wire}
cw_emit emit vss {3f*wire}

.ends outbuf
