* ssf_n: NMOS super-source-follower half
.subckt ssf_n vdd vss in out xd xg vbp

* follower
* 120 uA at gm/Id near 13, short for a low Vdsat at 85 C
xm1 xd in out vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* feedback device
* 200 uA in strong inversion, narrow so that its Vgs holds x above M1's Vdsat
xm2 out xg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* current sources
* 12 units, 120 uA into x
xm3 xd vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
* 8 units, 80 uA into the output
xm4 out vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

.ends ssf_n
