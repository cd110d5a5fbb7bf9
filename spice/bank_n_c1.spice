* bank_n_c1: biquad_n C1 trim bank
.subckt bank_n_c1 top bot d3 d2 d1 d0 vss

* fixed part, 11 units
* unit 5.2 x 5.2 um, 41 fF
xcf1 top bot cap_cmim w=5.2u l=5.2u
xcf2 top bot cap_cmim w=5.2u l=5.2u
xcf3 top bot cap_cmim w=5.2u l=5.2u
xcf4 top bot cap_cmim w=5.2u l=5.2u
xcf5 top bot cap_cmim w=5.2u l=5.2u
xcf6 top bot cap_cmim w=5.2u l=5.2u
xcf7 top bot cap_cmim w=5.2u l=5.2u
xcf8 top bot cap_cmim w=5.2u l=5.2u
xcf9 top bot cap_cmim w=5.2u l=5.2u
xcf10 top bot cap_cmim w=5.2u l=5.2u
xcf11 top bot cap_cmim w=5.2u l=5.2u

* switch bit 0, 1 unit
xc0_1 top s0 cap_cmim w=5.2u l=5.2u
* 2 um per unit, Ron C pole above 3 GHz at slow with bot on vss
xs0 s0 d0 bot vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch bit 1, 2 units
xc1_1 top s1 cap_cmim w=5.2u l=5.2u
xc1_2 top s1 cap_cmim w=5.2u l=5.2u
* 2 um per unit, Ron C pole above 3 GHz at slow with bot on vss
xs1 s1 d1 bot vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* switch bit 2, 4 units
xc2_1 top s2 cap_cmim w=5.2u l=5.2u
xc2_2 top s2 cap_cmim w=5.2u l=5.2u
xc2_3 top s2 cap_cmim w=5.2u l=5.2u
xc2_4 top s2 cap_cmim w=5.2u l=5.2u
* 2 um per unit, Ron C pole above 3 GHz at slow with bot on vss
xs2 s2 d2 bot vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* switch bit 3, 8 units
xc3_1 top s3 cap_cmim w=5.2u l=5.2u
xc3_2 top s3 cap_cmim w=5.2u l=5.2u
xc3_3 top s3 cap_cmim w=5.2u l=5.2u
xc3_4 top s3 cap_cmim w=5.2u l=5.2u
xc3_5 top s3 cap_cmim w=5.2u l=5.2u
xc3_6 top s3 cap_cmim w=5.2u l=5.2u
xc3_7 top s3 cap_cmim w=5.2u l=5.2u
xc3_8 top s3 cap_cmim w=5.2u l=5.2u
* 2 um per unit, Ron C pole above 3 GHz at slow with bot on vss
xs3 s3 d3 bot vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.ends bank_n_c1
