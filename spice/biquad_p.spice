* biquad_p: PMOS SSF biquad, both halves
.subckt biquad_p vdd vss inp inn outp outn vbn vbp d3 d2 d1 d0

* Positive half
xhalfp vdd vss inp outp xp xp vbn vbp ssf_p
xc1p outp vss d3 d2 d1 d0 vss bank_p_c1
xc2p outp xp d3 d2 d1 d0 vss bank_p_c2

* Negative half
xhalfn vdd vss inn outn xn xn vbn vbp ssf_p
xc1n outn vss d3 d2 d1 d0 vss bank_p_c1
xc2n outn xn d3 d2 d1 d0 vss bank_p_c2

* Estimated wire loads
xwire_xp xp vss cparasitic c=4f
xwire_xn xn vss cparasitic c=4f
xwire_outp outp vss cparasitic c=5f
xwire_outn outn vss cparasitic c=5f
.ends biquad_p
