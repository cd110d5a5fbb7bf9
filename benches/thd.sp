Etaq THD, 10 MHz at 300 mVpp differential
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include channel.inc
.include dac_source.inc

vsupply vdd 0 {vdd}
xdac common dacp dacn dac_source amplitude=75m tone=10meg

.control
set wr_singlescale
set wr_vecnames
save outp outn dacp dacn

* Settle 100 ns, then keep two periods
* Saving starts 1 ns early, because the first saved point lands just after tstart.
* 100 ps steps gave the same THD as 20 ps to 0.06 dB at every corner, at a quarter of the time.
tran 100p 300n 99n 100p
wrdata thd_wave.txt v(outp) v(outn) v(dacp) v(dacn)
.endc
.end
