* bank_n_c2: biquad_n C2 trim bank
.subckt bank_n_c2 top bot d3 d2 d1 d0 vss

* fixed part, 31 units
* unit 5.2 x 5.2 um, 41 fF, two units per LSB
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
xcf12 top bot cap_cmim w=5.2u l=5.2u
xcf13 top bot cap_cmim w=5.2u l=5.2u
xcf14 top bot cap_cmim w=5.2u l=5.2u
xcf15 top bot cap_cmim w=5.2u l=5.2u
xcf16 top bot cap_cmim w=5.2u l=5.2u
xcf17 top bot cap_cmim w=5.2u l=5.2u
xcf18 top bot cap_cmim w=5.2u l=5.2u
xcf19 top bot cap_cmim w=5.2u l=5.2u
xcf20 top bot cap_cmim w=5.2u l=5.2u
xcf21 top bot cap_cmim w=5.2u l=5.2u
xcf22 top bot cap_cmim w=5.2u l=5.2u
xcf23 top bot cap_cmim w=5.2u l=5.2u
xcf24 top bot cap_cmim w=5.2u l=5.2u
xcf25 top bot cap_cmim w=5.2u l=5.2u
xcf26 top bot cap_cmim w=5.2u l=5.2u
xcf27 top bot cap_cmim w=5.2u l=5.2u
xcf28 top bot cap_cmim w=5.2u l=5.2u
xcf29 top bot cap_cmim w=5.2u l=5.2u
xcf30 top bot cap_cmim w=5.2u l=5.2u
xcf31 top bot cap_cmim w=5.2u l=5.2u

* switch bit 0, 2 units
xc0_1 top s0 cap_cmim w=5.2u l=5.2u
xc0_2 top s0 cap_cmim w=5.2u l=5.2u
* 4.5 um per unit, Ron C pole above 3 GHz at slow with bot at the output peak
xs0 s0 g0 bot vss sg13_lv_nmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* 120 kohm gate feed, which keeps the gate defined in both states and lets it follow the output through Cgs
xf0 d0 g0 vss rhigh w=0.5u l=40u

* switch bit 1, 4 units
xc1_1 top s1 cap_cmim w=5.2u l=5.2u
xc1_2 top s1 cap_cmim w=5.2u l=5.2u
xc1_3 top s1 cap_cmim w=5.2u l=5.2u
xc1_4 top s1 cap_cmim w=5.2u l=5.2u
* 4.5 um per unit, Ron C pole above 3 GHz at slow with bot at the output peak
xs1 s1 g1 bot vss sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xf1 d1 g1 vss rhigh w=0.5u l=40u

* switch bit 2, 8 units
xc2_1 top s2 cap_cmim w=5.2u l=5.2u
xc2_2 top s2 cap_cmim w=5.2u l=5.2u
xc2_3 top s2 cap_cmim w=5.2u l=5.2u
xc2_4 top s2 cap_cmim w=5.2u l=5.2u
xc2_5 top s2 cap_cmim w=5.2u l=5.2u
xc2_6 top s2 cap_cmim w=5.2u l=5.2u
xc2_7 top s2 cap_cmim w=5.2u l=5.2u
xc2_8 top s2 cap_cmim w=5.2u l=5.2u
* 4.5 um per unit, Ron C pole above 3 GHz at slow with bot at the output peak
xs2 s2 g2 bot vss sg13_lv_nmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xf2 d2 g2 vss rhigh w=0.5u l=40u

* switch bit 3, 16 units
xc3_1 top s3 cap_cmim w=5.2u l=5.2u
xc3_2 top s3 cap_cmim w=5.2u l=5.2u
xc3_3 top s3 cap_cmim w=5.2u l=5.2u
xc3_4 top s3 cap_cmim w=5.2u l=5.2u
xc3_5 top s3 cap_cmim w=5.2u l=5.2u
xc3_6 top s3 cap_cmim w=5.2u l=5.2u
xc3_7 top s3 cap_cmim w=5.2u l=5.2u
xc3_8 top s3 cap_cmim w=5.2u l=5.2u
xc3_9 top s3 cap_cmim w=5.2u l=5.2u
xc3_10 top s3 cap_cmim w=5.2u l=5.2u
xc3_11 top s3 cap_cmim w=5.2u l=5.2u
xc3_12 top s3 cap_cmim w=5.2u l=5.2u
xc3_13 top s3 cap_cmim w=5.2u l=5.2u
xc3_14 top s3 cap_cmim w=5.2u l=5.2u
xc3_15 top s3 cap_cmim w=5.2u l=5.2u
xc3_16 top s3 cap_cmim w=5.2u l=5.2u
* 4.5 um per unit, Ron C pole above 3 GHz at slow with bot at the output peak
xs3 s3 g3 bot vss sg13_lv_nmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xf3 d3 g3 vss rhigh w=0.5u l=40u

.ends bank_n_c2
