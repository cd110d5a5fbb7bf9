Etaq wake-up from power-down
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include fixture.inc

vsupply vdd 0 {vdd}
vrefsupply refsupply vdd 0

* A steady differential input at the THD row's peak, 75 mV on each side about vcm, so that
* the differential output has to settle to the channel's DC gain and not merely stay at zero
vdacp dacp common 75m
vdacn dacn common -75m

* Off from the start, so the operating point is the channel after a long power-down;
* pd released at 100 ns with a 1 ns edge
vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)

.control
set wr_singlescale
set wr_vecnames
save outp outn pd xdut.vbn xdut.vbp
* 2.5 us after the release; the last 300 ns give the settled values
tran 1n 2.6u 0 1n
wrdata wake_wave.txt v(outp) v(outn) v(pd) v(xdut.vbn) v(xdut.vbp)
.endc
.end
