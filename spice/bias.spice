* Etaq bias
.subckt bias vdd vss iref vcm vbn vbp

* Reference diode
* 2 units, 20 uA from iref
xdiode iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Filter the NMOS gate line
* The resistor is kept small so that both lines settle to 2% within 300 ns of the supply ramp.
* A larger one lowers the line noise but leaves vcm 12% low when the supply testbench samples it.
xfiltern iref vbn vss rhigh w=0.5u l=1.84u
* 2 pF decoupling
xdecapn vbn vss cap_cmim w=36u l=36u

* PMOS reference branch
* No cascode on the sink, because at 1.08 V and -40 C it would leave the sink or itself
* short of headroom. Its drain sits within 0.4 V of the diode's, which costs about 2% of current.
* 2 units, 20 uA
xsinkp pgate vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 units, diode
* 16 um per 10 uA, low Vdsat for the PMOS sources at 1.08 V and 85 C
xdiodep pgate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Filter the PMOS gate line
xfilterp pgate vbp vss rhigh w=0.5u l=1.84u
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

.ends bias
