buffer output pole with 0.5 pF on each output

* Supply and NMOS gate line: the bias cell's reference diode on the PTAT reference
* bias is no cell of this block's configuration, whose benches may use only its own cells.
vdd vdd 0 {vdd}
bref vdd vbn i=20u tc1=3.332m
xdiode vbn vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Inputs at the level of biquad_p's output, through 50 ohm
vlevel level 0 {1.34 - 0.5*vdd}
vsourcep sourcep level dc 0 ac 0.5
vsourcen sourcen level dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

xdut vdd 0 inp inn outp outn vbn 0 buffer

* Output loads
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
ac dec 100 1meg 20g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1meg
let target = gain_db - 3
meas ac pole_hz when gain=$&target
let pole_mhz = pole_hz/1e6
echo "gain_db = $&gain_db"
echo "pole_mhz = $&pole_mhz"
.endc
.end
