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
tran 1n 500n 0 1n
meas tran current avg i(vsupply) from=400n to=500n
meas tran common_mode avg v(vcm) from=400n to=500n
meas tran output_level avg v(outp) from=400n to=500n
let milliamps = -current*1e3
echo "idd_ma = $&milliamps"
echo "vcm_v = $&common_mode"
echo "out_v = $&output_level"
.endc
.end
