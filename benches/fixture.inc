* Channel testbench fixture, common to every mode
* channel.inc holds the channel in its normal mode; the power-down benches drive pd themselves.

* Reference, PTAT about 27 C, from refsupply
bref refsupply iref i=20u tc1=3.332m

* Channel under test
xdut vdd 0 inp inn outp outn iref vcm d3 d2 d1 d0 pd etaq

* Drive the code at CMOS levels, default 1000
ecode3 d3 0 vdd 0 1
ecode2 d2 0 vdd 0 0
ecode1 d1 0 vdd 0 0
ecode0 d0 0 vdd 0 0

* Load with the next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Follow vcm as the DAC's common-mode loop does, through 50 ohm
ecommon common 0 vcm 0 1
rsourcep dacp inp 50
rsourcen dacn inn 50
