* ssf_n: NMOS super-source-follower half
.subckt ssf_n vdd vss in out xd xg vbp

* follower
* 110 uA in weak inversion; 0.3 um long, whose lower threshold keeps vcm low enough
* for its PMOS source at 1.08 V
xm1 xd in out vss sg13_lv_nmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* feedback device
* 130 uA, wide enough for a Vdsat near 0.2 V under the output trough
xm2 out gate vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* level shift from x to the M2 gate
* x sits about 30% above M2's Vgs, which gives M1 its drain headroom at the fast corner,
* where M2's Vgs alone would leave M1 in triode at the input peak.
* 2.5 kohm seen from the gate, because the gate's noise reaches the output near f0.
* The cap keeps the divider from adding a pole to the loop.
xshift xg gate vss rhigh w=4u l=8.2u
xbottom gate vss vss rhigh w=4u l=23u
xbypass xg gate cap_cmim w=5.7u l=5.7u

* current sources
* 15 units, 150 uA into x, of which 40 uA go down the divider
xm3 xd vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=30 as=48p ad=45.6p ps=268u pd=251.4u
* 2 units, 20 uA into the output; a small share keeps gm2 low for Q1
xm4 out vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

.ends ssf_n
