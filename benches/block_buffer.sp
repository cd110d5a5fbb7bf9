Etaq output buffer block
vdd vdd 0 {vdd}
vmeter vdd vddbuffer 0

* Reference and real bias block
bref vdd iref i=20u tc1=3.332m
xbias vdd 0 iref vcm vbn vbp 0 bias
iloadcm vcm 0 1u

* Input level of biquad_p's output, 0.80, 0.74 and 0.68 V at 1.08, 1.2 and 1.32 V
vlevel level 0 {1.34 - 0.5*vdd}

* Sources at the input level through 50 ohm
vsourcep sourcep level dc 0 ac 0.5
vsourcen sourcen level dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xdut vddbuffer 0 inp inn outp outn vbn 0 buffer

* Output loads
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Junction of a spare p-well at the output level, for the pole estimate
ewell well 0 outp 0 1
vwellmeter well wellm 0 ac 0
xwell wellm vdd 0 isolbox w=12u l=12u

.control
set num_threads=1
echo "block_buffer: operating point"
op
let out_v = v(outp)
let in_v = v(inp)
let gm_ms = @n.xdut.xfollowerp.nsg13_lv_nmos[gm]*1e3
let gds_follower = @n.xdut.xfollowerp.nsg13_lv_nmos[gds]
let gds_sink = @n.xdut.xsinkp.nsg13_lv_nmos[gds]
let follower_ua = @n.xdut.xfollowerp.nsg13_lv_nmos[ids]*1e6
let idd_buffer_ma = i(vmeter)*1e3
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "gm_ms = $&gm_ms"
echo "follower_ua = $&follower_ua"
let gds_follower_ms = gds_follower*1e3
let gds_sink_ms = gds_sink*1e3
echo "gds_follower_ms = $&gds_follower_ms"
echo "gds_sink_ms = $&gds_sink_ms"
echo "idd_buffer_ma = $&idd_buffer_ma"

* Measure gain and pole driving 0.5 pF
echo "block_buffer: ac"
ac dec 40 1meg 10g
let gain = real(db(v(outp) - v(outn)))
meas ac gain_db find gain at=1meg
let target = gain_db - 3
meas ac pole_hz when gain=$&target
let pole_mhz = pole_hz/1e6
let well_admittance = abs(imag(i(vwellmeter))/v(outp))
meas ac well_susceptance find well_admittance at=10meg
echo "pole_mhz = $&pole_mhz"
setplot op1

* Estimate the pole from gm and the load
let c_well = ac1.well_susceptance/(2*pi*10e6)
let c_junctions = @n.xdut.xsinkp.nsg13_lv_nmos[cjd] + @n.xdut.xfollowerp.nsg13_lv_nmos[cjd]
let c_gate = @n.xdut.xfollowerp.nsg13_lv_nmos[cgg]
let c_total = 0.5e-12 + c_well + c_junctions + c_gate
let pole_calc_mhz = (gm_ms*1e-3 + gds_follower + gds_sink)/(2*pi*c_total)/1e6
let c_well_ff = c_well*1e15
let c_total_ff = c_total*1e15
echo "c_well_ff = $&c_well_ff"
echo "c_total_ff = $&c_total_ff"
echo "pole_calc_mhz = $&pole_calc_mhz"

* Margins at the output peaks, 75 mV per side
let swing_in = 0.075/10^(ac1.gain_db/20)
let swing_low = -swing_in
set swing_high_v = $&swing_in
set swing_low_v = $&swing_low
alter vsourcep dc = $swing_high_v
alter vsourcen dc = $swing_high_v
op
let follower_margin_mv = (@n.xdut.xfollowerp.nsg13_lv_nmos[vds] - @n.xdut.xfollowerp.nsg13_lv_nmos[vdss])*1e3
let peak_v = v(outp)
set follower_margin = $&follower_margin_mv
set peak = $&peak_v
alter vsourcep dc = $swing_low_v
alter vsourcen dc = $swing_low_v
op
let sink_margin_mv = (@n.xdut.xsinkp.nsg13_lv_nmos[vds] - @n.xdut.xsinkp.nsg13_lv_nmos[vdss])*1e3
let trough_v = v(outp)
echo "follower_margin_mv = $follower_margin"
echo "sink_margin_mv = $&sink_margin_mv"
echo "trough_v = $&trough_v"
echo "peak_v = $peak"
.endc
.end
