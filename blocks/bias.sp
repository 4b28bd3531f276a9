* Bandgap bias, references and fine trim DAC

.subckt bias vin vdd vss fine0 fine1 fine2 fine3 fine4 ib_vco ib_ilfd ib_div1 ib_div2 ib_div3 ib_c2c ib_cp ib_vwin ib_buf ib_ldo vref vmid vlo vhi vfine ready

* Bandgap core
* Q1 at the 3.3 uA PTAT share, Q2 at eight times its area for 55 mV of delta VBE
xq1 core_a core_a vss vss npn13G2 Nx=1
xq2 q2_top q2_top vss vss npn13G2 Nx=8
* R2/R1 = 6.3 from the VBE slope of -1.23 mV/K, R2 sets 10 uA = VBG/R2
xr1 core_b q2_top vss rppd w=1u l=64u
xr2a core_a vss vss rppd w=1u l=404u
xr2b core_b vss vss rppd w=1u l=404u
* unit mirror 10 uA at gm/ID 8.5, vdsat 0.23 V so outputs hold up to vin - 0.35 V
xma core_a mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
xmb core_b mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u

* Core amplifier
* tail 5 uA
xmt amp_tail mirror_gate vin vin sg13_hv_pmos w=20u l=2u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
* pair at gm/ID 6, so the slew rate is three times that of a weak-inversion pair
xpa amp_load core_a amp_tail amp_tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb amp_out core_b amp_tail amp_tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads 2.5 uA, long for low offset
xna amp_load amp_load vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb amp_out amp_load vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* second stage at 10 uA, four loads wide for zero systematic offset
xn2 mirror_gate amp_out vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xmd mirror_gate mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
* 2.2 pF dominant pole, crossover near 0.5 MHz below the 1 MHz pole of the mirror gate line
xcc amp_out vss cap_cmim w=38u l=38u
* Hold the mirror gate to vin above the loop bandwidth, so the outputs carry no input ripple.
xcg mirror_gate vin cap_cmim w=58u l=58u

* Start-up
* 5 uA copy into 200k, 1.0 V when the core runs
xmk sense mirror_gate vin vin sg13_hv_pmos w=20u l=2u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
xrk sense vss vss rppd w=0.5u l=385u
* weak pull-up, about 1 uA
xms kick vss vin vin sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns kick sense vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Preset the amplifier output to its running level while the kick is on. The charge stays on the compensation
* capacitor when the kick ends, so the amplifier takes over near its operating point instead of slewing from 0 V
* with the little input that a barely unbalanced core gives it.
* switch, its drop small beside the resistor's
xnk kick_res kick vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 136k sets about 11 uA from vin, so the preset tracks the core current over the corners
xrp kick_mirror kick_res vss rppd w=0.5u l=262u
xpk kick_mirror kick_mirror vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo kick_clamp kick_mirror vin vin sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy of the second stage as a diode, so the preset sets it to about one unit
xnc kick_clamp kick_clamp vss vss sg13_hv_nmos w=16u l=2u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
* Connect the preset through a switch rather than drive amp_out from vin, so that amp_out sees no device on vin
* and the operating point from vin = 0 converges at ff_cold.
xnw amp_out kick kick_clamp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pull the mirror gate with about one unit as well. Its gate load of about 19 pF takes over 1 us to swing at ss_hot
* on the preset alone.
xnm mirror_gate kick vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ready flag
* hv pull-down trips at about 65% of the core current
xnr ready_n sense vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-up, about 2 uA
xpr ready_n vss vdd vdd sg13_lv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xir ready ready_n vdd vss sg13g2_inv_1

* Reference ladder
* 10 uA into 90k gives 0.9 V, taps scale as VBG times an rppd ratio
xml vref mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
xrl1 vref vhi vss rppd w=1u l=49.8u
xrl2 vhi vmid_tap vss rppd w=1u l=75.2u
xrl3 vmid_tap vlo vss rppd w=1u l=75.2u
xrl4 vlo vss vss rppd w=1u l=147.4u

* vmid buffer
* tail 10 uA
xbt buf_tail mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
* pair at gm/ID 18
xb1 buf_load vmid buf_tail buf_tail sg13_hv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
xb2 buf_x vmid_tap buf_tail buf_tail sg13_hv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u
xbn1 buf_load buf_load vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbn2 buf_x buf_load vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* output sink, above 0.5 mA at full drive
xbo vmid buf_x vss vss sg13_hv_nmos w=80u l=1u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
* output source of 100 uA, the current that R1 draws from an empty filter
xbs vmid mirror_gate vin vin sg13_hv_pmos w=400u l=2u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u
* Miller compensation, GBW about 15 MHz
xbc buf_zero buf_x cap_cmim w=26u l=26u
xbr vmid buf_zero vss rppd w=1u l=4u

* Fine trim DAC
* top current 40 uA into 24.4k gives 0.975 V at code 31; the load is a quarter of a 97.5k one, so that with the
* drawn ILFD's 1.6 pF of varactors and well junction on vfine the DAC settles with about 50 ns, not 160 ns
xmf vfine mirror_gate vin vin sg13_hv_pmos w=160u l=2u ng=16 as=28.9p ad=28.9p ps=175.78u pd=175.78u
xrf vfine vss vss rppd w=1u l=94.4u
* 0.25 pF of linear capacitance on vfine, so that the node does not rest on the varactors' and wells' alone: without
* it the cold start with vin first stalls at 20 fs steps at ff_cold (doc/notes/logic-trim-half-counts.md)
xcf vfine vss cap_cmim w=12.9u l=12.9u
* Sink reference of 38 units. One fewer than the 39 that the ratio needs makes up the 3% a sink loses at 0.2 V drain voltage.
xmfd dac_gate mirror_gate vin vin sg13_hv_pmos w=40u l=2u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
xnfd dac_gate dac_gate dac_src vss sg13_hv_nmos w=38u l=8u ng=38 as=6.63p ad=6.63p ps=52.26u pd=52.26u
xsfd dac_src vdd vss vss sg13_lv_nmos w=76u l=0.13u ng=38 as=13.26p ad=13.26p ps=91.26u pd=91.26u
* Without vdd the switch is off and dac_src would follow dac_gate towards vin. The clamp sinks the
* reference there until vdd comes, and is held off by vdd in operation.
xcfd vss vdd dac_src dac_src sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a bit at 1 turns its sink off, so vfine rises 25 mV a code
xif0 fine0_n fine0 vdd vss sg13g2_inv_1
xif1 fine1_n fine1 vdd vss sg13g2_inv_1
xif2 fine2_n fine2 vdd vss sg13g2_inv_1
xif3 fine3_n fine3 vdd vss sg13g2_inv_1
xif4 fine4_n fine4 vdd vss sg13g2_inv_1
* binary sinks of 1.05 uA, four reference units each, 8 um long, switches scaled with weight for equal drop
xnf0 vfine dac_gate dac_s0 vss sg13_hv_nmos w=4u l=8u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
xsf0 dac_s0 fine0_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xnf1 vfine dac_gate dac_s1 vss sg13_hv_nmos w=8u l=8u ng=8 as=1.53p ad=1.53p ps=12.06u pd=12.06u
xsf1 dac_s1 fine1_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
xnf2 vfine dac_gate dac_s2 vss sg13_hv_nmos w=16u l=8u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
xsf2 dac_s2 fine2_n vss vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.78p ad=5.78p ps=39.78u pd=39.78u
xnf3 vfine dac_gate dac_s3 vss sg13_hv_nmos w=32u l=8u ng=32 as=5.61p ad=5.61p ps=44.22u pd=44.22u
xsf3 dac_s3 fine3_n vss vss sg13_lv_nmos w=64u l=0.13u ng=32 as=11.22p ad=11.22p ps=77.22u pd=77.22u
xnf4 vfine dac_gate dac_s4 vss sg13_hv_nmos w=64u l=8u ng=64 as=11.05p ad=11.05p ps=87.1u pd=87.1u
xsf4 dac_s4 fine4_n vss vss sg13_lv_nmos w=128u l=0.13u ng=64 as=22.1p ad=22.1p ps=152.1u pd=152.1u

* PTAT copy for the ILFD
* Q3 shares Q1's base and emitter, so it carries Q1's PTAT current of 3.3 uA at 27 C
xq3 ptat_c core_a vss vss npn13G2 Nx=1
* diode at the unit mirror's current density
xmpd ptat_gate ptat_gate vin vin sg13_hv_pmos w=13u l=2u as=4.4p ad=4.4p ps=26.7u pd=26.7u
* second diode in its own well holds Q3 at 0.8 to 1 V of VCE, well under BVceo
xmpc ptat_c ptat_c ptat_gate ptat_gate sg13_hv_pmos w=13u l=2u as=4.4p ad=4.4p ps=26.7u pd=26.7u
* 1 pF to vin holds the gate's ripple below a few MHz
xcp ptat_gate vin cap_cmim w=26u l=26u

* Bias outputs
* two units each, 20 uA
xo0 ib_vco mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo2 ib_div1 mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo3 ib_div2 mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo4 ib_div3 mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo5 ib_c2c mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo6 ib_cp mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
* The pump's bias diode sits on a switch gated by vdd, so without vdd ib_cp would charge to vin. The
* clamp sinks it until vdd comes, and is held off by vdd in operation. It follows vdd up while the
* pump's switch takes over. With ib_cp held 0.3 V above vdd, as the bias bench's 1.5 V point does, it
* draws 0.3 uA.
xccp vss vdd ib_cp ib_cp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo7 ib_vwin mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo8 ib_buf mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u
xo9 ib_ldo mirror_gate vin vin sg13_hv_pmos w=80u l=2u ng=8 as=15.3p ad=15.3p ps=93.06u pd=93.06u

* ILFD bias, a third from the core and two thirds PTAT, 20 uA at 27 C
* The PTAT share speeds the ring as it warms and cancels most of its slowing at a held trim code.
* 0.68 of a unit from the core, 6.8 uA
xo1 ib_ilfd mirror_gate vin vin sg13_hv_pmos w=27u l=2u ng=3 as=6.12p ad=6.12p ps=37.4u pd=37.4u
* four PTAT diodes, 13.3 uA
xo1p ib_ilfd ptat_gate vin vin sg13_hv_pmos w=52u l=2u ng=4 as=11.1p ad=11.1p ps=66.7u pd=66.7u

.ends bias
