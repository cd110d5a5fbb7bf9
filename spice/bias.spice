* Etaq bias
.subckt bias vdd vss iref vcm vbn vbp

* Reference stack
* 2 units, 20 uA from iref
xdiode nref nref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* cascode diode, twice the mirror cascode's width
* The wider diode lowers the cascode gate by about 30 mV, which keeps the mirror cascode saturated at slow.
xcasdiode iref iref nref vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Filter the NMOS gate line
* The resistor is kept small so that both lines settle to 2% within 300 ns of the supply ramp.
* A larger one lowers the line noise but leaves vcm 12% low when the supply testbench samples it.
xfiltern nref vbn vss rhigh w=0.5u l=1.84u
* 2 pF decoupling
xdecapn vbn vss cap_cmim w=36u l=36u

* PMOS reference branch
* 2 units, 20 uA
xsinkp sinkp vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcasp pgate iref sinkp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 units, diode
xdiodep pgate pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Filter the PMOS gate line
xfilterp pgate vbp vss rhigh w=0.5u l=1.84u
xdecapp vbp vdd cap_cmim w=36u l=36u

* Common-mode reference
* 3 units, 30 uA
xsourcecm vcm vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* M1n replica, a quarter of its width at a quarter of its current
xreplica vcm vcm level vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 9 kohm, 0.25 V at 27 C
* The level rises with the PTAT current as the Vdsat of M2n does, and the swing and margin ride on it.
xlevel level vss vss rppd w=1u l=35u

.ends bias
