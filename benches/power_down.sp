Etaq supply current in power-down
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include fixture.inc

* The channel's supply, and the 20 uA reference from a supply of its own, so that vsupply carries
* the channel's current alone
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
vdacp dacp common 0
vdacn dacn common 0

* Awake at the start, pd raised at 20 ns with a 1 ns edge and held
vpd pd 0 pwl(0 0 20n 0 21n {vdd})

.control
save vsupply#branch outp outn
* The gate lines reach their rails and the outputs vss within about 150 ns of pd's rise. The floating
* nodes then discharge through devices in weak inversion, and the current they draw falls roughly as 1/t
* (3.4, 1.1 and 0.44 uA over the 100 ns before 0.6, 1.1 and 2 us at slow), so the average over 1.5
* to 2 us stands above the static current.
tran 1n 2u 0 1n
meas tran current avg i(vsupply) from=1.5u to=2u
meas tran output_p avg v(outp) from=1.5u to=2u
meas tran output_n avg v(outn) from=1.5u to=2u
let microamps = -current*1e6
let output_mv = max(output_p, output_n)*1e3
echo "idd_ua = $&microamps"
echo "output_mv = $&output_mv"
.endc
.end
