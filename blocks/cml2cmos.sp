* CML to CMOS converter

.subckt cml2cmos vdd vss ib in_p in_n out

* mirror diode at 10 uA/um and its 10x tail, 200 uA
xm_ref ib ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_tail tail ib vss vss sg13_lv_nmos w=20u l=0.26u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* input pair, fully switched by the 1 V pp differential from the last div2
xm_in_p amp_n in_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm_in_n amp_p in_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* 2.5 kOhm loads, 0.5 V swing a side at 200 uA
xr_amp_p vdd amp_p vss rppd w=1u l=9.4u
xr_amp_n vdd amp_n vss rppd w=1u l=9.4u

* 150 fF coupling, large against the few fF of inverter gate, so each inverter sets its own DC level
xc_couple_p amp_p bias_p cap_cmim w=10u l=10u
xc_couple_n amp_n bias_n cap_cmim w=10u l=10u

* self-biased inverters, pmos twice the nmos for a trip point near vdd/2, 52 kOhm feedback holds the input on it
xm_first_p_n first_n bias_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_first_p_p first_n bias_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_feedback_p first_n bias_p vss rppd w=0.5u l=100u
xm_first_n_n first_p bias_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_first_n_p first_p bias_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_feedback_n first_p bias_n vss rppd w=0.5u l=100u

* second inverters, minimum for the keeper and output driver load
xm_second_p_n second_p first_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_second_p_p second_p first_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_second_n_n second_n first_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_second_n_p second_n first_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* weak keeper, half the second inverters, makes both edges follow the differential crossing
xm_keep_p_n second_p second_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_keep_p_p second_p second_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_keep_n_n second_n second_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_keep_n_p second_n second_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver sized for the dfrbp_1 clock pin plus 15 fF of wire
xm_out_n out second_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm_out_p out second_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* dummy driver, same load on the other phase keeps the duty cycle
xm_dummy_n dummy second_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xm_dummy_p dummy second_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends cml2cmos
