* ssf_p: PMOS super-source-follower half
.subckt ssf_p vdd vss in out xd xg vbn vbp

* follower in its own n-well, body on the output
* 70 uA at gm/Id near 17; short, so that its Cgs stays small against C1
* and its Vsg keeps the output near 0.78 V at the slow corner
xm1 xd in out out sg13_lv_pmos w=54u l=0.2u ng=10
+ as=11.88p ad=10.26p ps=69.2u pd=57.8u

* feedback device
* 160 uA at gm near 2.1 mS; 0.8 um long for a lower threshold that holds
* x' near 0.33 V (0.39 slow, 0.28 fast)
xm2 out xg vss vss sg13_lv_nmos w=64u l=0.8u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u

* current sources
* 7 units, 70 uA out of x'
xm3 xd vbn vss vss sg13_lv_nmos w=28u l=1u ng=7
+ as=5.92p ad=5.92p ps=34.96u pd=34.96u
* 23 units, 230 uA into the output, 16 um per unit for its headroom at 1.08 V and 85 C
xm4 out vbp vdd vdd sg13_lv_pmos w=368u l=1u ng=46
+ as=72.32p ad=69.92p ps=402.1u pd=385.5u

.ends ssf_p
