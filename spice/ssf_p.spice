* ssf_p: PMOS super-source-follower half
.subckt ssf_p vdd vss in out xd xg vbn vbp

* follower in its own n-well, body on its source
* 110 uA, 1.6 times the first release's current at a lower density, so that its Vsg pays
* for part of the degeneration drop at 1.08 V and 85 C. Kept short, because a wider M1p
* loads biquad_n's output with gate capacitance and worsens biquad_n's own IM3.
xm1 xd in source source sg13_lv_pmos w=138u l=0.2u ng=10
+ as=30.36p ad=26.22p ps=170u pd=141.8u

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
* 11 units, 110 uA out of x'
xm3 xd vbn vss vss sg13_lv_nmos w=44u l=1u ng=11
+ as=8.96p ad=8.96p ps=52.48u pd=52.48u
* 27 units, 270 uA into the output, 16 um per unit for its headroom at 1.08 V and 85 C
xm4 out vbp vdd vdd sg13_lv_pmos w=432u l=1u ng=54
+ as=84.48p ad=82.08p ps=469.1u pd=452.5u

.ends ssf_p
