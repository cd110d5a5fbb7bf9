* biquad_n with a wiring capacitor that has lost its value
.subckt biquad_n vdd vss xp outp
Cw0 xp outp 1.5e-14
Cw1 xp vss two
.ends
