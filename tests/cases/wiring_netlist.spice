* biquad_n, extracted by hand for the wiring tests
.subckt biquad_n vdd vss xp xgp outp
X0 xp outp cap_cmim l=5.2u w=5.2u
X1 outp xgp vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
C0 xp vss 1p
Cw0 xp outp 1.5e-14
Cw1 xp vss 2f
Cw2 xp vdd 0.5p
Cw3 outp vss 300a
Cw4 outp
+ vdd 4.5fF
.ends
