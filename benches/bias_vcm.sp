bias common-mode level on the PTAT reference

vdd vdd 0 {vdd}
bref vdd iref i=20u tc1=3.332m
xdut vdd 0 iref vcm vbn vbp 0 bias

* Common-mode loop of the DAC, worst load
iloadcm vcm 0 1u

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let level_v = v(xdut.level)
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "level_v = $&level_v"
.endc
.end
