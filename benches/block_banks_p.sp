biquad_p bank testbench
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice

* Bias a live filter pair for the node levels
vdd vdd 0 {vdd}
bref vdd iref i=20u tc1=3.332m
xbias vdd 0 iref vcm vbn vbp 0 bias
rsourcep vcm inp 50
rsourcen vcm inn 50
vcode3 d3 0 {vdd}
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0
xfirst vdd 0 inp inn midp midn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n
xlive vdd 0 midp midn outp outn vbn vbp d3 d2 d1 d0 livep livep liven liven biquad_p

* Hold bank copies at the live levels, with their own code lines
vbank3 b3 0 0
vbank2 b2 0 0
vbank1 b1 0 0
vbank0 b0 0 0
vtopc1 topc1 0 dc 0 ac 1
xbankc1 topc1 0 b3 b2 b1 b0 0 bank_p_c1
vtopc2 topc2 0 dc 0 ac 1
vbotc2 botc2 0 dc 0
xbankc2 topc2 botc2 b3 b2 b1 b0 0 bank_p_c2

.control
set num_threads=1

* Copy the operating levels of one half
op
let out_level = v(outp)
let x_level = v(livep)
echo "out_v = $&out_level"
echo "x_v = $&x_level"
set supply = $&v(vdd)
alter vtopc1 dc = $&out_level
alter vtopc2 dc = $&out_level
alter vbotc2 dc = $&x_level

* Measure each code at 100 MHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vbank0 dc = $supply*($code % 2)
  alter vbank1 dc = $supply*(floor($code/2) % 2)
  alter vbank2 dc = $supply*(floor($code/4) % 2)
  alter vbank3 dc = $supply*(floor($code/8) % 2)
  ac lin 1 100e6 100e6
  let admittance1 = -i(vtopc1)
  let admittance2 = -i(vtopc2)
  let c1 = imag(admittance1)/(2*pi*100e6)*1e15
  let c2 = imag(admittance2)/(2*pi*100e6)*1e15
  echo "c1_ff_code$code = $&c1"
  echo "c2_ff_code$code = $&c2"
  if ($code = 0) or ($code = 8) or ($code = 15)
    let ratio = c1/c2
    echo "c1_over_c2_code$code = $&ratio"
  end
  if $code = 0
    set c1_zero = $&c1
    set c2_zero = $&c2
  end

  * Take the switch pole from its on-resistance and the units it switches
  * The loss method fails at the fast corner, where the off switches of code 0 lose more than an on one.
  if $code = 1
    let conductance1 = @n.xbankc1.xs0.nsg13_lv_nmos[gds]
    let conductance2 = @n.xbankc2.xs0.nsg13_lv_nmos[gds]
    let pole1 = conductance1/(2*pi*(c1 - $c1_zero)*1e-15)/1e9
    let pole2 = conductance2/(2*pi*(c2 - $c2_zero)*1e-15)/1e9
    echo "c1_pole_ghz_bit0 = $&pole1"
    echo "c2_pole_ghz_bit0 = $&pole2"
  end
  if $code = 8
    let conductance1 = @n.xbankc1.xs3.nsg13_lv_nmos[gds]
    let conductance2 = @n.xbankc2.xs3.nsg13_lv_nmos[gds]
    let pole1 = conductance1/(2*pi*(c1 - $c1_zero)*1e-15)/1e9
    let pole2 = conductance2/(2*pi*(c2 - $c2_zero)*1e-15)/1e9
    echo "c1_pole_ghz_bit3 = $&pole1"
    echo "c2_pole_ghz_bit3 = $&pole2"
  end
  destroy ac1
end
.endc
.end
