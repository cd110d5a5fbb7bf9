Etaq output noise, 1 to 150 MHz
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include channel.inc

vsupply vdd 0 {vdd}
vdacp dacp common dc 0 ac 0.5
vdacn dacn common dc 0 ac -0.5

.control
noise v(outp,outn) vdacp dec 50 1meg 150meg
setplot noise2
let microvolts = onoise_total*1e6
echo "noise_uvrms = $&microvolts"
.endc
.end
