* Etaq output buffer
.subckt buffer vdd vss inp inn outp outn vbn pd

* Positive side
* 4.3 mS at 350 uA, body on its own source in the isolated p-well
* 0.3 um long for a low gds, which keeps the gain loss near 0.4 dB
xfollowerp vdd inp outp outp sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* p-well of the follower, deep n-well on vdd
xwellp outp vdd vss isolbox w=12u l=12u
* 35 units, 350 uA
xsinkp outp vbn vss vss sg13_lv_nmos w=140u l=1u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u

* Negative side
xfollowern vdd inn outn outn sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xwelln outn vdd vss isolbox w=12u l=12u
xsinkn outn vbn vss vss sg13_lv_nmos w=140u l=1u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u

* Power-down: each output held near vss, so that the next stage never sees a floating node
* A few kohm against nothing but leakage when off, and about 2 fF on the output when awake
xoffp outp pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffn outn pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends buffer
