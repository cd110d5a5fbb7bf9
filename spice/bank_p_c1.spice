* bank_p_c1: biquad_p C1 trim bank
.subckt bank_p_c1 top bot d3 d2 d1 d0 vss

* fixed part, 22 units
* unit 5 x 5 um, 38 fF, two units per LSB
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
xcf19 top bot cap_cmim w=5u l=5u
xcf20 top bot cap_cmim w=5u l=5u
xcf21 top bot cap_cmim w=5u l=5u
xcf22 top bot cap_cmim w=5u l=5u

* bit 0, 2 units
xc0_1 top n0 cap_cmim w=5u l=5u
xc0_2 top n0 cap_cmim w=5u l=5u
* 3 um per LSB, Ron C pole near 4 GHz at the slow corner
xs0 n0 d0 bot vss sg13_lv_nmos w=3u l=0.5u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 1, 4 units
xc1_1 top n1 cap_cmim w=5u l=5u
xc1_2 top n1 cap_cmim w=5u l=5u
xc1_3 top n1 cap_cmim w=5u l=5u
xc1_4 top n1 cap_cmim w=5u l=5u
* 6 um, scaled with the bit
xs1 n1 d1 bot vss sg13_lv_nmos w=6u l=0.5u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u

* bit 2, 8 units
xc2_1 top n2 cap_cmim w=5u l=5u
xc2_2 top n2 cap_cmim w=5u l=5u
xc2_3 top n2 cap_cmim w=5u l=5u
xc2_4 top n2 cap_cmim w=5u l=5u
xc2_5 top n2 cap_cmim w=5u l=5u
xc2_6 top n2 cap_cmim w=5u l=5u
xc2_7 top n2 cap_cmim w=5u l=5u
xc2_8 top n2 cap_cmim w=5u l=5u
* 12 um, scaled with the bit
xs2 n2 d2 bot vss sg13_lv_nmos w=12u l=0.5u ng=4
+ as=3.18p ad=2.28p ps=20.12u pd=13.52u

* bit 3, 16 units
xc3_1 top n3 cap_cmim w=5u l=5u
xc3_2 top n3 cap_cmim w=5u l=5u
xc3_3 top n3 cap_cmim w=5u l=5u
xc3_4 top n3 cap_cmim w=5u l=5u
xc3_5 top n3 cap_cmim w=5u l=5u
xc3_6 top n3 cap_cmim w=5u l=5u
xc3_7 top n3 cap_cmim w=5u l=5u
xc3_8 top n3 cap_cmim w=5u l=5u
xc3_9 top n3 cap_cmim w=5u l=5u
xc3_10 top n3 cap_cmim w=5u l=5u
xc3_11 top n3 cap_cmim w=5u l=5u
xc3_12 top n3 cap_cmim w=5u l=5u
xc3_13 top n3 cap_cmim w=5u l=5u
xc3_14 top n3 cap_cmim w=5u l=5u
xc3_15 top n3 cap_cmim w=5u l=5u
xc3_16 top n3 cap_cmim w=5u l=5u
* 24 um, scaled with the bit
xs3 n3 d3 bot vss sg13_lv_nmos w=24u l=0.5u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u

.ends bank_p_c1
