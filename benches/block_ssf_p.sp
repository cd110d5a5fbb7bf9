biquad_p block testbench
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice

* Feed the supply and reference
vdd vdd 0 {vdd}
vsense vdd vddp 0
bref vdd iref i=20u tc1=3.332m
xbias vdd 0 iref vcm vbn vbp 0 bias

* Drive both sides from vcm through 50 ohm
eshift drive 0 vcm 0 1
voffset shifted drive 0
vsignalp sourcep shifted dc 0 ac 0.5
vsignaln sourcen shifted dc 0 ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* Set the trim code, default 1000
vcode3 d3 0 {vdd}
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

* Drive biquad_p from a real biquad_n
xfirst vdd 0 inp inn midp midn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n
xdut vddp 0 midp midn outp outn vbn vbp d3 d2 d1 d0 dutxp dutxp dutxn dutxn biquad_p

* Load each output with the real buffer
xload vdd 0 outp outn loadp loadn vbn 0 buffer
cloadp loadp 0 0.5p
cloadn loadn 0 0.5p

.control
set num_threads=1
let supply = 0
let worst1 = 1e3
let worst2 = 1e3
let worst3 = 1e3
let worst4 = 1e3

* Find the levels and current at rest
op
let supply = v(vdd)
let vcm_v = v(vcm)
let in_v = v(midp)
let out_v = v(outp)
let x_v = v(dutxp)
let idd_ma = i(vsense)*1e3
echo "vcm_v = $&vcm_v"
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "x_v = $&x_v"
echo "idd_ma = $&idd_ma"

* Take the 1.08 V stack and the degeneration at rest
let source_v = v(xdut.xhalfp.source)
let degen_mv = (out_v - source_v)*1e3
let vsg1_v = source_v - in_v
let gm1_rs = @n.xdut.xhalfp.xm1.nsg13_lv_pmos[gm]*(out_v - source_v)/@n.xdut.xhalfp.xm1.nsg13_lv_pmos[ids]
let vdsat4_v = abs(@n.xdut.xhalfp.xm4.nsg13_lv_pmos[vdss])
let stack_mv = (supply - (in_v + vsg1_v + degen_mv/1e3 + vdsat4_v + 0.12))*1e3
echo "degen_mv = $&degen_mv"
echo "gm1_rs = $&gm1_rs"
echo "stack_mv = $&stack_mv"
destroy all

* Check the margins at both input peaks
foreach shift 0.075 -0.075
  alter voffset dc = $shift
  op
  let m1 = (abs(@n.xdut.xhalfp.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xhalfp.xm1.nsg13_lv_pmos[vdss]))*1e3
  let m2 = (@n.xdut.xhalfp.xm2.nsg13_lv_nmos[vds] - @n.xdut.xhalfp.xm2.nsg13_lv_nmos[vdss])*1e3
  let m3 = (@n.xdut.xhalfp.xm3.nsg13_lv_nmos[vds] - @n.xdut.xhalfp.xm3.nsg13_lv_nmos[vdss])*1e3
  let m4 = (abs(@n.xdut.xhalfp.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xhalfp.xm4.nsg13_lv_pmos[vdss]))*1e3
  let worst1 = min(worst1, m1)
  let worst2 = min(worst2, m2)
  let worst3 = min(worst3, m3)
  let worst4 = min(worst4, m4)
  echo "shift $shift: in $&v(midp) out $&v(outp) x $&v(dutxp)"
  destroy all
end
alter voffset dc = 0
echo "m1_margin_mv = $&worst1"
echo "m2_margin_mv = $&worst2"
echo "m3_margin_mv = $&worst3"
echo "m4_margin_mv = $&worst4"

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

  * Divide by the biquad_n output to keep biquad_p alone
  let response = (v(outp) - v(outn))/(v(midp) - v(midn))
  let phase = 180/pi*cph(response)
  let magnitude = abs(response)
  * Report f0 and Q where the phase reaches -90 degrees
  * With most of C2 switched in, the zeros of x' can turn the phase back first, and then only the phase's
  * least value is printed.
  meas ac least min phase
  if least < -90
    meas ac crossing when phase=-90
    meas ac peak find magnitude at=crossing
    let f0 = crossing/1e6
    let q = peak/magnitude[0]
    echo "f0_mhz_code$code = $&f0"
    echo "q_code$code = $&q"
  else
    echo "least_phase_deg_code$code = $&least"
  end
  destroy ac1
end
.endc
.end
