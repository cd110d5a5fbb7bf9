* ssf_n: NMOS super-source-follower half
.subckt ssf_n vdd vss in out xd xg vbp

* follower
* About 190 uA at gm/Id 14 (27 C). C2's current flows through it, so its Vgs carries about the input
* near f0. Its width pays, through a lower Vdsat, for the degeneration drop at ff and 85 C, where the
* x window binds.
* 0.3 um long, whose lower threshold keeps vcm low enough for its PMOS source at 1.08 V
xm1 xd in source vss sg13_lv_nmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u

* source degeneration
* About 124 ohm at 27 C, gm1 Rs near 0.4 at -40 C. rhigh's negative temperature coefficient
* puts the most degeneration at the cold end, where the PTAT bias leaves M1 its least current,
* and the least drop at the hot end, where M1's drain headroom binds.
xdegen source out vss rhigh w=6.8u l=0.5u

* feedback device
* About 210 uA in weak inversion, gm/Id near 18, for a Vdsat near 0.14 V under the output trough
xm2 out gate vss vss sg13_lv_nmos w=68u l=0.13u ng=16 as=14.2p ad=12.92p ps=83.18u pd=74.08u

* level shift from x to the M2 gate
* x sits about 65% above M2's Vgs, which gives M1 its drain headroom at the fast corner,
* where M2's Vgs alone would leave M1 in triode at the input peak.
* 3.1 kohm seen from the gate, because the gate's noise reaches the output near f0.
* The cap keeps the divider from adding a pole to the loop. Above a few tens of MHz it sets
* M2's drive against M2's gate capacitance, so its size also sets Q1 (about 0.55 at 0.17 pF).
xshift xg gate vss rhigh w=4u l=15u
xbottom gate vss vss rhigh w=4u l=23u
xbypass xg gate cap_cmim w=10.5u l=10.5u

* current sources
* 21 units, 250 uA into x, of which 60 uA go down the divider
xm3 xd vbp vdd vdd sg13_lv_pmos w=336u l=1u ng=42 as=66.24p ad=63.84p ps=368.6u pd=352u
* 2 units, 20 uA into the output; a small share keeps gm2 low for Q1
xm4 out vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

.ends ssf_n
