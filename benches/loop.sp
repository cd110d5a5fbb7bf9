Etaq SSF loop gain, Tian's probe in each biquad
.include ../spice/biquad_n.spice
.include ../spice/biquad_p.spice

vsupply vdd 0 {vdd}
bref vdd iref i=20u tc1=3.332m
xbias vdd 0 iref vcm vbn vbp 0 bias

* Drive the code at CMOS levels, set per code by the sweep below
ecode3 d3 0 vdd 0 1
ecode2 d2 0 vdd 0 0
ecode1 d1 0 vdd 0 0
ecode0 d0 0 vdd 0 0

* Quiet DAC at vcm through 50 ohm
ecommon common 0 vcm 0 1
rsourcep common inp 50
rsourcen common inn 50

* biquad_n with the positive loop broken between x and the M2 gate feed
xfirst vdd 0 inp inn firstp firstn vbp d3 d2 d1 d0 xn xgn xfn xfn biquad_n
vprobe_n xn xgn dc 0 ac 1
iprobe_n 0 xn dc 0 ac 0

* biquad_p with the positive loop broken between xd and xg
xsecond vdd 0 firstp firstn secondp secondn vbn vbp d3 d2 d1 d0 xp xgp xsn xsn biquad_p
vprobe_p xp xgp dc 0 ac 0
iprobe_p 0 xp dc 0 ac 0

* Buffer and load
xbuffer vdd 0 secondp secondn outp outn vbn 0 buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Wiring between the blocks, as spice/etaq.spice estimates it
xwire_firstp firstp 0 cparasitic c=19f
xwire_firstn firstn 0 cparasitic c=19f
xwire_secondp secondp 0 cparasitic c=9f
xwire_secondn secondn 0 cparasitic c=9f
xwire_outp outp 0 cparasitic c=4f
xwire_outn outn 0 cparasitic c=4f
xwire_vbn vbn 0 cparasitic c=44f
xwire_vbp vbp 0 cparasitic c=54f

.control
set wr_singlescale
set wr_vecnames
save xn xp vprobe_n#branch vprobe_p#branch

* Sweep every code, because the loops' margins move with the banks
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter ecode3 gain = $&b3
  alter ecode2 gain = $&b2
  alter ecode1 gain = $&b1
  alter ecode0 gain = $&b0

* Inject voltage, then current, in each loop
  alter @vprobe_n[acmag] = 1
  ac dec 50 1meg 20g
  wrdata loop_n_voltage_{$code}.txt v(xn) i(vprobe_n)
  alter @vprobe_n[acmag] = 0
  alter @iprobe_n[acmag] = 1
  ac dec 50 1meg 20g
  wrdata loop_n_current_{$code}.txt v(xn) i(vprobe_n)
  alter @iprobe_n[acmag] = 0
  alter @vprobe_p[acmag] = 1
  ac dec 50 1meg 20g
  wrdata loop_p_voltage_{$code}.txt v(xp) i(vprobe_p)
  alter @vprobe_p[acmag] = 0
  alter @iprobe_p[acmag] = 1
  ac dec 50 1meg 20g
  wrdata loop_p_current_{$code}.txt v(xp) i(vprobe_p)
  alter @iprobe_p[acmag] = 0
end
.endc
.end
