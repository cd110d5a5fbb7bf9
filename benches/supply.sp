Etaq supply current after power-up
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include channel.inc

* Ramp the supply
vsupply vdd 0 pwl(0 0 100n {vdd})
vdacp dacp common 0
vdacn dacn common 0

.control
save vsupply#branch vcm outp outn
* The gate lines settle within about 300 ns of the ramp; the last 200 ns of 2 us are taken, well after it
tran 1n 2u 0 1n
meas tran current avg i(vsupply) from=1.8u to=2u
meas tran common_mode avg v(vcm) from=1.8u to=2u
meas tran output_level avg v(outp) from=1.8u to=2u
let milliamps = -current*1e3
echo "idd_ma = $&milliamps"
echo "vcm_v = $&common_mode"
echo "out_v = $&output_level"
.endc
.end
