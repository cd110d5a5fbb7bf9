* Channel testbench fixture in the normal mode
.include fixture.inc

* The reference draws from vdd
vrefsupply refsupply vdd 0

* pd held low at vss's CMOS level
vpd pd 0 0
