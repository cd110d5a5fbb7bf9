* bank_p_c2: biquad_p C2 trim bank
.subckt bank_p_c2 top bot d3 d2 d1 d0 vss

* fixed part, 18 units
* unit 5 x 5 um, 38 fF, one unit per LSB
xcf1 top bot cap_cmim w=5u l=5u
xcf2 top bot cap_cmim w=5u l=5u
xcf3 top bot cap_cmim w=5u l=5u
xcf4 top bot cap_cmim w=5u l=5u
xcf5 top bot cap_cmim w=5u l=5u
xcf6 top bot cap_cmim w=5u l=5u
xcf7 top bot cap_cmim w=5u l=5u
xcf8 top bot cap_cmim w=5u l=5u
xcf9 top bot cap_cmim w=5u l=5u
xcf10 top bot cap_cmim w=5u l=5u
xcf11 top bot cap_cmim w=5u l=5u
xcf12 top bot cap_cmim w=5u l=5u
xcf13 top bot cap_cmim w=5u l=5u
xcf14 top bot cap_cmim w=5u l=5u
xcf15 top bot cap_cmim w=5u l=5u
xcf16 top bot cap_cmim w=5u l=5u
xcf17 top bot cap_cmim w=5u l=5u
xcf18 top bot cap_cmim w=5u l=5u

* bit 0, 1 unit
xc0_1 top n0 cap_cmim w=5u l=5u
* 6 um per LSB, 0.5 um long for the lower threshold of the reverse short-channel effect
* Ron C pole above 3 GHz with x' at its slow peak
xs0 n0 d0 bot vss sg13_lv_nmos w=6u l=0.5u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bit 1, 2 units
xc1_1 top n1 cap_cmim w=5u l=5u
xc1_2 top n1 cap_cmim w=5u l=5u
* 12 um, scaled with the bit
xs1 n1 d1 bot vss sg13_lv_nmos w=12u l=0.5u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u

* bit 2, 4 units
xc2_1 top n2 cap_cmim w=5u l=5u
xc2_2 top n2 cap_cmim w=5u l=5u
xc2_3 top n2 cap_cmim w=5u l=5u
xc2_4 top n2 cap_cmim w=5u l=5u
* 24 um, scaled with the bit
xs2 n2 d2 bot vss sg13_lv_nmos w=24u l=0.5u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* bit 3, 8 units
xc3_1 top n3 cap_cmim w=5u l=5u
xc3_2 top n3 cap_cmim w=5u l=5u
xc3_3 top n3 cap_cmim w=5u l=5u
xc3_4 top n3 cap_cmim w=5u l=5u
xc3_5 top n3 cap_cmim w=5u l=5u
xc3_6 top n3 cap_cmim w=5u l=5u
xc3_7 top n3 cap_cmim w=5u l=5u
xc3_8 top n3 cap_cmim w=5u l=5u
* 48 um, scaled with the bit
xs3 n3 d3 bot vss sg13_lv_nmos w=48u l=0.5u ng=8
+ as=10.92p ad=9.12p ps=63.64u pd=51.04u

.ends bank_p_c2
