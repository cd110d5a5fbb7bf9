biquad_n AC testbench at the default trim code

* Supply and PMOS gate line: the bias cell's PMOS reference branch, with its sizes, on the PTAT reference
* bias is no cell of this block's configuration, whose benches may use only its own cells.
vdd vdd 0 {vdd}
bref vdd iref i=20u tc1=3.332m
xdiode iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsinkp vbp iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdiodep vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
cdecap vbp vdd 2p

* Input common mode: a servo that holds the mean of the outputs at 0.27 V, the level that the bias cell's
* replica sets; the differential drive leaves the servo at rest
vlevel level 0 0.27
bmean mean 0 v=(v(outp)+v(outn))/2
eservo drive 0 level mean 1000

* Drive both sides through 50 ohm
vsignalp sourcep drive dc 0 ac 0.5
vsignaln sourcen drive dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* Trim code 1000
vcode3 d3 0 {vdd}
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

xdut vdd 0 inp inn outp outn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n

* Load each output with the input device of biquad_p at its levels
vloadsource loadsource 0 0.75
vloaddrain loaddrain 0 0.3
xloadp loaddrain outp loadsource loadsource sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xloadn loaddrain outn loadsource loadsource sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
set num_threads=1
op
let in_v = v(drive)
let out_v = v(mean)
echo "in_v = $&in_v"
echo "out_v = $&out_v"
ac dec 200 1e6 3e9
let response = v(outp) - v(outn)
let phase = 180/pi*cph(response)
let magnitude = abs(response)
meas ac crossing when phase=-90
meas ac peak find magnitude at=crossing
meas ac passband find magnitude at=10e6
let f0_mhz = crossing/1e6
let q = peak/magnitude[0]
let gain_db = db(passband)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
echo "gain_db = $&gain_db"
.endc
.end
