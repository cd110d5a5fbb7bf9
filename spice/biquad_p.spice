* biquad_p: PMOS SSF biquad, both halves
* Each half's loop node comes out as two ports, M1p's drain (xp, xn) and M2p's gate (xgp, xgn), which the level
* above joins, so that the loop bench can break the loop between them on the extracted core.
.subckt biquad_p vdd vss inp inn outp outn vbn vbp d3 d2 d1 d0 xp xgp xn xgn

* Positive half
xhalfp vdd vss inp outp xp xgp vbn vbp ssf_p
xc1p outp vss d3 d2 d1 d0 vss bank_p_c1
xc2p outp xp d3 d2 d1 d0 vss bank_p_c2

* Negative half
xhalfn vdd vss inn outn xn xgn vbn vbp ssf_p
xc1n outn vss d3 d2 d1 d0 vss bank_p_c1
xc2n outn xn d3 d2 d1 d0 vss bank_p_c2

.ends biquad_p
