Etaq DAC transient, 150 MHz image and 37.5 MHz gain
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice
.include ../spice/etaq.spice
.include channel.inc
.include dac_source.inc

vsupply vdd 0 {vdd}
.param tone=150meg
xdac common dacp dacn dac_source amplitude=75m tone={tone}

.control
set wr_singlescale
set wr_vecnames
save outp outn dacp dacn

* Full-scale band edge: settle 80 ns, then keep 16 periods
* Saving runs 1 ns either side of the measured window, which must lie inside the saved points.
* 25 ps steps gave the same image rejection as 10 ps to 0.05 dB at typical, at under half the time.
tran 25p 187.67n 79n 25p
wrdata dac_band_edge.txt v(outp) v(outn) v(dacp) v(dacn)

* Passband tone: settle 80 ns, then keep 4 periods
alterparam tone=37.5meg
reset
tran 25p 187.67n 79n 25p
wrdata dac_passband.txt v(outp) v(outn) v(dacp) v(dacn)
.endc
.end
