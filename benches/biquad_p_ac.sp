biquad_p AC testbench at the default trim code

* Supply and gate lines: the bias cell's reference diode and PMOS reference branch, with its sizes, on the PTAT
* reference. bias is no cell of this block's configuration, whose benches may use only its own cells.
vdd vdd 0 {vdd}
bref vdd vbn i=20u tc1=3.332m
xdiode vbn vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
cdecapn vbn 0 2p
xsinkp vbp vbn 0 0 sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xdiodep vbp vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
cdecapp vbp vdd 2p

* Input common mode at biquad_n's output level, driven through 50 ohm on each side
vlevel level 0 0.27
vsignalp sourcep level dc 0 ac 0.5
vsignaln sourcen level dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* Trim code 1000
vcode3 d3 0 {vdd}
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

* Close each loop at its x node
xdut vdd 0 inp inn outp outn vbn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_p

* Load each output with the buffer's input follower at its current, body on its source
xloadp vdd outp followerp followerp sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xloadn vdd outn followern followern sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
isinkp followerp 0 350u
isinkn followern 0 350u

.control
set num_threads=1
op
let out_v = (v(outp)+v(outn))/2
let x_v = v(loopp)
echo "out_v = $&out_v"
echo "x_v = $&x_v"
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
