* ssf_p: PMOS super-source-follower half
.subckt ssf_p vdd vss in out xd xg vbn vbp

* follower in its own n-well, body on its source
* 120 uA at M1p's old current density, so that C2's current modulates it 1.7 times less.
* Kept short and narrow, because a wider M1p lowers its Vsg but loads biquad_n's output
* with gate capacitance and worsens biquad_n's own IM3.
xm1 xd in source source sg13_lv_pmos w=92u l=0.2u ng=10
+ as=20.24p ad=17.48p ps=114.8u pd=95.8u

* source degeneration
* About 340 ohm of rppd (gm1 Rs near 0.7), so that gm1/(1 + gm1 Rs) stays near the old gm1
* and C2 is unchanged. rppd's small temperature coefficient keeps gm1 Rs near 0.7 under the PTAT bias.
xdegen source out vss rppd w=2u l=2.4u

* feedback device
* 160 uA at gm near 2.1 mS; 0.8 um long for a lower threshold that holds
* x' near 0.35 V (0.40 slow, 0.30 fast)
xm2 out xg vss vss sg13_lv_nmos w=64u l=0.8u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u

* current sources
* 12 units, 120 uA out of x'
xm3 xd vbn vss vss sg13_lv_nmos w=48u l=1u ng=12
+ as=10.32p ad=9.12p ps=61.16u pd=52.56u
* 28 units, 280 uA into the output, 16 um per unit for its headroom at 1.08 V and 85 C
xm4 out vbp vdd vdd sg13_lv_pmos w=448u l=1u ng=56
+ as=87.52p ad=85.12p ps=485.9u pd=469.3u

.ends ssf_p
