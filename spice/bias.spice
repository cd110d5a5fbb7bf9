* Etaq bias
.subckt bias vdd vss iref vcm vbn vbp pd

* Reference diode
* 2 units, 20 uA from iref
xdiode iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Filter the NMOS gate line
* About 1.4 kohm. After power-down the line is slewed by the reference alone and then settles through
* this resistor and the diode into its decoupling and gates; with 5.5 kohm it came within 1% at 270 ns
* at slow, against 217 ns now.
* The line feeds both halves alike, so its noise reaches the output in common mode.
xfiltern iref vbn vss rhigh w=2u l=1.84u
* 2 pF decoupling
xdecapn vbn vss cap_cmim w=36u l=36u

* PMOS reference branch
* No cascode on the sink, because at 1.08 V and -40 C it would leave the sink or itself
* short of headroom. Its drain sits within 0.4 V of the diode's, which costs about 2% of current.
* 8 units, 80 uA, four times the reference at the same density. After power-down this sink alone
* pulls the PMOS line 0.5 V down into its decoupling and about 1,800 um2 of gates, and the diode's gm
* sets the settling after it; with 2 units the channel woke in 820 ns at slow and -40 C.
xsinkp pgate vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 8 units, diode
* 16 um per 10 uA, low Vdsat for the PMOS sources at 1.08 V and 85 C
xdiodep pgate pgate vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* Filter the PMOS gate line
* About 1.4 kohm, for the same wake-up reason as the NMOS line's
xfilterp pgate vbp vss rhigh w=2u l=1.84u
xdecapp vbp vdd cap_cmim w=36u l=36u

* Common-mode reference
* 2 units, 20 uA down the chain
xsourcecm vcm vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* M1n replica at its current density, on a copy of M1n's degeneration scaled to 20 uA
* The copy lifts vcm by M1n's drop, so biquad_n's output stays on the level.
xreplica vcm vcm replicasource vss sg13_lv_nmos w=4.75u l=0.3u ng=2 as=1.615p ad=0.9025p ps=10.86u pd=5.51u
xreplicadegen replicasource level vss rhigh w=0.76u l=0.5u

* Level of biquad_n's output
* One M2n finger at M2n's current density, less the Vgs of a wide follower near threshold.
* M2n's Vgs falls by twice its Vdsat as it goes deeper into weak inversion, so the level carries a PTAT
* term of about 70 mV, taken from the follower's width rather than from a resistor, because a resistor's
* corner moved the level by 20 mV against the transistors. The diode stands on rhigh for a nearly flat 40 mV.
* 3 units, 30 uA into the diode
xsourcesat satgate vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xsatdiode satgate satgate flat vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xflat flat vss vss rhigh w=1.2u l=1u
xsatfollower vdd satgate level vss sg13_lv_nmos w=960u l=0.13u ng=96 as=185.4p ad=182.4p ps=1017u pd=996.5u
* 5 units, 50 uA, of which the common-mode chain brings 20 uA
* A smaller follower share made the level move by 33 mV with the supply.
xsatsink level vbn vss vss sg13_lv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* Power-down
* One static CMOS inverter gives the PMOS line's switch its polarity. Minimum width, 0.13 um long:
* it only drives one small gate, and pd is static.
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NMOS line to vss. The reference then flows through xfiltern and this switch, which holds the line at
* 11 to 23 mV from slow to fast.
* 0.5 um long to keep its leakage at ff and 85 C out of the line when awake.
xoffn vbn pd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS line to vdd; pgate follows through xfilterp, since the PMOS diode then carries nothing.
xoffp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
