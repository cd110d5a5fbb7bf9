biquad_n block testbench
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice

* Supply and reference
vdd vdd 0 {vdd}
vsense vdd vddn 0
bref vdd iref i=20u tc1=3.332m
xbias vdd 0 iref vcm vbn vbp 0 bias

* Drive both sides from vcm through 50 ohm
eshift drive 0 vcm 0 1
voffset shifted drive 0
vsignalp sourcep shifted dc 0 ac 0.5
vsignaln sourcen shifted dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* Trim code, default 1000
vcode3 d3 0 {vdd}
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

xdut vddn 0 inp inn outp outn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n

* Load each output with the real biquad_p, itself loaded by the buffer and 0.5 pF
xload vdd 0 outp outn loadp loadn vbn vbp d3 d2 d1 d0 loadxp loadxp loadxn loadxn biquad_p
xbuffer vdd 0 loadp loadn bufferp buffern vbn 0 buffer
cloadp bufferp 0 0.5p
cloadn buffern 0 0.5p

.control
set num_threads=1
let supply = 0
let worst1 = 1
let worst2 = 1
let worst3 = 1
let worst4 = 1

* Find the levels and current at rest
op
let supply = v(vdd)
let out_v = v(outp)
let x_v = v(loopp)
let vcm_v = v(vcm)
let idd_ma = i(vsense)*1e3
echo "vcm_v = $&vcm_v"
echo "out_v = $&out_v"
echo "x_v = $&x_v"
echo "idd_ma = $&idd_ma"
let gm_id_m1n = @n.xdut.xhalfp.xm1.nsg13_lv_nmos[gm]/@n.xdut.xhalfp.xm1.nsg13_lv_nmos[ids]
let gm_id_m2n = @n.xdut.xhalfp.xm2.nsg13_lv_nmos[gm]/@n.xdut.xhalfp.xm2.nsg13_lv_nmos[ids]
echo "gm_id_m1n = $&gm_id_m1n"
echo "gm_id_m2n = $&gm_id_m2n"
destroy all

* Check the margins at both input peaks
foreach shift 0.075 -0.075
  alter voffset dc = $shift
  op
  let m1 = (@n.xdut.xhalfp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xhalfp.xm1.nsg13_lv_nmos[vdss])*1e3
  let m2 = (@n.xdut.xhalfp.xm2.nsg13_lv_nmos[vds] - @n.xdut.xhalfp.xm2.nsg13_lv_nmos[vdss])*1e3
  let m3 = (abs(@n.xdut.xhalfp.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xhalfp.xm3.nsg13_lv_pmos[vdss]))*1e3
  let m4 = (abs(@n.xdut.xhalfp.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xhalfp.xm4.nsg13_lv_pmos[vdss]))*1e3
  let worst1 = min(worst1*1e3, m1)/1e3
  let worst2 = min(worst2*1e3, m2)/1e3
  let worst3 = min(worst3*1e3, m3)/1e3
  let worst4 = min(worst4*1e3, m4)/1e3
  echo "shift $shift: out $&v(outp) x $&v(loopp)"
  destroy all
end
alter voffset dc = 0
let margin = worst1*1e3
echo "m1_margin_mv = $&margin"
let margin = worst2*1e3
echo "m2_margin_mv = $&margin"
let margin = worst3*1e3
echo "m3_margin_mv = $&margin"
let margin = worst4*1e3
echo "m4_margin_mv = $&margin"

* Sweep the codes that bound the trim
foreach code 8 0 6 7 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter vcode0 dc = supply*b0
  alter vcode1 dc = supply*b1
  alter vcode2 dc = supply*b2
  alter vcode3 dc = supply*b3
  ac dec 200 1e6 3e9
  let response = v(outp) - v(outn)
  let phase = 180/pi*cph(response)
  let magnitude = abs(response)
  meas ac crossing when phase=-90
  meas ac peak find magnitude at=crossing
  let f0 = crossing/1e6
  let q = peak/magnitude[0]
  let gain = db(magnitude[0])
  echo "f0_mhz_code$code = $&f0"
  echo "q_code$code = $&q"
  if $code = 8
    echo "gain_db = $&gain"
  end
  destroy ac1
end
.endc
.end
