* ssf_n: NMOS super-source-follower half
.subckt ssf_n vdd vss in out xd xg vbp

* follower
* About 190 uA at gm/Id 11 (27 C). C2's current flows through it, so its Vgs carries about the input
* near f0, and its IM3 falls with its gm/Id. The x window at fast against M3 at slow stops it there.
* 0.3 um long, whose lower threshold keeps vcm low enough for its PMOS source at 1.08 V
xm1 xd in out vss sg13_lv_nmos w=18u l=0.3u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u

* feedback device
* About 210 uA in weak inversion, gm/Id near 18, for a Vdsat near 0.14 V under the output trough
xm2 out gate vss vss sg13_lv_nmos w=68u l=0.13u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u

* level shift from x to the M2 gate
* x sits about 65% above M2's Vgs, which gives M1 its drain headroom at the fast corner,
* where M2's Vgs alone would leave M1 in triode at the input peak.
* 3.1 kohm seen from the gate, because the gate's noise reaches the output near f0.
* The cap keeps the divider from adding a pole to the loop. Above a few tens of MHz it sets
* M2's drive against M2's gate capacitance, so its size also sets Q1 (about 0.55 at 0.24 pF).
xshift xg gate vss rhigh w=4u l=15u
xbottom gate vss vss rhigh w=4u l=23u
xbypass xg gate cap_cmim w=11u l=11u

* current sources
* 21 units, 250 uA into x, of which 60 uA go down the divider
xm3 xd vbp vdd vdd sg13_lv_pmos w=336u l=1u ng=42 as=66.24p ad=63.84p ps=368.6u pd=352u
* 2 units, 20 uA into the output; a small share keeps gm2 low for Q1
xm4 out vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

.ends ssf_n
