Etaq channel AC response at the default trim code
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include channel.inc

vsupply vdd 0 {vdd}
vdacp dacp common dc 0 ac 0.5
vdacn dacn common dc 0 ac -0.5

.control
set num_threads=1
save outp outn
ac dec 200 1meg 3g

* Measure the -3 dB edge against the 10 MHz gain
let gain = db(v(outp) - v(outn))
meas ac passband find gain at=10e6
let below = gain - passband + 3
meas ac edge when below=0 fall=1
let bw_default_mhz = edge/1e6
let gain_db = passband
echo "bw_default_mhz = $&bw_default_mhz"
echo "gain_db = $&gain_db"
.endc
.end
