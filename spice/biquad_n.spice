* biquad_n: NMOS SSF biquad, both halves
.subckt biquad_n vdd vss inp inn outp outn vbp d3 d2 d1 d0

* Positive half
xhalfp vdd vss inp outp xp xp vbp ssf_n
xc1p outp vss d3 d2 d1 d0 vss bank_n_c1
xc2p xp outp d3 d2 d1 d0 vss bank_n_c2

* Negative half
xhalfn vdd vss inn outn xn xn vbp ssf_n
xc1n outn vss d3 d2 d1 d0 vss bank_n_c1
xc2n xn outn d3 d2 d1 d0 vss bank_n_c2

* Estimated wire loads
xwire_xp xp vss cparasitic c=4f
xwire_xn xn vss cparasitic c=4f
xwire_outp outp vss cparasitic c=5f
xwire_outn outn vss cparasitic c=5f
.ends biquad_n
