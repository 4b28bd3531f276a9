* Loop filter
.subckt lpf vcp vtune vss

* R1 6.0 kOhm, w=1u keeps the rppd head resistance to 70 ohm of the total
xr1 vcp nz vss rppd w=1u l=23.0u

* C1 200 pF as ten 115 um square plates of 19.8 pF
xc1a nz vss cap_cmim w=115u l=115u
xc1b nz vss cap_cmim w=115u l=115u
xc1c nz vss cap_cmim w=115u l=115u
xc1d nz vss cap_cmim w=115u l=115u
xc1e nz vss cap_cmim w=115u l=115u
xc1f nz vss cap_cmim w=115u l=115u
xc1g nz vss cap_cmim w=115u l=115u
xc1h nz vss cap_cmim w=115u l=115u
xc1i nz vss cap_cmim w=115u l=115u
xc1j nz vss cap_cmim w=115u l=115u

* C2 2.0 pF
xc2 vcp vss cap_cmim w=36.5u l=36.5u

* R3 2.0 kOhm
xr3 vcp vtune vss rppd w=1u l=7.51u

* C3 1.0 pF, trim by the VCO varactor load on vtune
xc3 vtune vss cap_cmim w=25.8u l=25.8u

.ends lpf
