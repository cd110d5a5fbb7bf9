* biquad_n: NMOS SSF biquad, both halves
.subckt biquad_n vdd vss inp inn outp outn vbp d3 d2 d1 d0 xp xgp xn xgn

* Positive half
xhalfp vdd vss inp outp xp xgp vbp ssf_n
xc1p outp vss d3 d2 d1 d0 vss bank_n_c1
xc2p xp outp d3 d2 d1 d0 vss bank_n_c2

* Negative half
xhalfn vdd vss inn outn xn xgn vbp ssf_n
xc1n outn vss d3 d2 d1 d0 vss bank_n_c1
xc2n xn outn d3 d2 d1 d0 vss bank_n_c2

.ends biquad_n
