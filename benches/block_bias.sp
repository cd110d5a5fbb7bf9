Etaq bias block
.include ../spice/biquad_n.spice

vdd vdd 0 {vdd}
vmeter vdd vddbias 0

* Reference, PTAT about 27 C
bref vdd irefmeter i=20u tc1=3.332m
vrefmeter irefmeter iref 0
xdut vddbias 0 iref vcm vbn vbp 0 bias

* Common-mode loop of the DAC, worst load
iloadcm vcm 0 1u

* Probe units
xunitn proben vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vproben proben 0 0.3
xunitp probep vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
vprobep probep 0 0.66

* Real biquad_n at the default code, driven at vcm through 50 ohm
ecommon common 0 vcm 0 1
rsourcep common inp 50
rsourcen common inn 50
xfirst vdd 0 inp inn firstp firstn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n
ecode3 d3 0 vdd 0 1
vcode2 d2 0 0
vcode1 d1 0 0
vcode0 d0 0 0

* Gate loads of biquad_p and the buffer, as unit devices
* 14 units of biquad_p and 70 of the buffer
xloadn loadn vbn 0 0 sg13_lv_nmos w=336u l=1u ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u
vloadn loadn 0 0.3
* 46 units of biquad_p
xloadp loadp vbp vdd vdd sg13_lv_pmos w=736u l=1u ng=92 as=142.2p ad=139.8p ps=787.6u pd=771u
vloadp loadp 0 0.75

* M1n replica at its own current, drain at the planned x level
xfollower followerd vcm followersource 0 sg13_lv_nmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xfollowerdegen followersource followers 0 rhigh w=6.8u l=0.5u
vfollowerd followerd 0 0.66
bfollower followers 0 i=176u tc1=3.332m

.control
set num_threads=1
echo "block_bias: operating point"
op

* Report levels and unit currents
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let unit_n_ua = -i(vproben)*1e6
let unit_p_ua = i(vprobep)*1e6
let level_v = v(xdut.level)
let out_n_v = v(firstp)
let out_n_predicted_v = v(followers)
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
let iref_v = v(iref)
echo "iref_v = $&iref_v"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "level_v = $&level_v"
echo "out_n_v = $&out_n_v"
echo "out_n_predicted_v = $&out_n_predicted_v"

* Compare the output with the M2n window
let m2n_window_v = @n.xfirst.xhalfp.xm2.nsg13_lv_nmos[vdss] + 0.11
let out_n_above_window_mv = (out_n_v - m2n_window_v)*1e3
echo "m2n_window_v = $&m2n_window_v"
echo "out_n_above_window_mv = $&out_n_above_window_mv"

* Report margins of the bias devices
let diode_margin_mv = (@n.xdut.xdiode.nsg13_lv_nmos[vds] - @n.xdut.xdiode.nsg13_lv_nmos[vdss])*1e3
let sink_p_margin_mv = (@n.xdut.xsinkp.nsg13_lv_nmos[vds] - @n.xdut.xsinkp.nsg13_lv_nmos[vdss])*1e3
let source_sat_margin_mv = (@n.xdut.xsourcesat.nsg13_lv_pmos[vds] - @n.xdut.xsourcesat.nsg13_lv_pmos[vdss])*1e3
let sink_sat_margin_mv = (@n.xdut.xsatsink.nsg13_lv_nmos[vds] - @n.xdut.xsatsink.nsg13_lv_nmos[vdss])*1e3
let source_cm_margin_mv = (@n.xdut.xsourcecm.nsg13_lv_pmos[vds] - @n.xdut.xsourcecm.nsg13_lv_pmos[vdss])*1e3
let replica_margin_mv = (@n.xdut.xreplica.nsg13_lv_nmos[vds] - @n.xdut.xreplica.nsg13_lv_nmos[vdss])*1e3
echo "diode_margin_mv = $&diode_margin_mv"
echo "sink_p_margin_mv = $&sink_p_margin_mv"
echo "source_sat_margin_mv = $&source_sat_margin_mv"
echo "sink_sat_margin_mv = $&sink_sat_margin_mv"
echo "source_cm_margin_mv = $&source_cm_margin_mv"
echo "replica_margin_mv = $&replica_margin_mv"

* Check the vcm stack, with the replica's degeneration drop, against the supply
let replica_vgs_v = @n.xdut.xreplica.nsg13_lv_nmos[vgs]
let source_cm_vdsat_v = abs(@n.xdut.xsourcecm.nsg13_lv_pmos[vdss])
let replica_drop_mv = (v(xdut.replicasource) - v(xdut.level))*1e3
let stack_vcm_mv = (v(vdd) - out_n_v - replica_drop_mv/1e3 - replica_vgs_v - source_cm_vdsat_v - 0.05)*1e3
echo "replica_vgs_v = $&replica_vgs_v"
echo "replica_drop_mv = $&replica_drop_mv"
echo "source_cm_vdsat_v = $&source_cm_vdsat_v"
echo "stack_vcm_mv = $&stack_vcm_mv"

* Report supply current, block alone and with the reference
let idd_bias_ua = i(vmeter)*1e6
let idd_bias_with_ref_ua = idd_bias_ua + i(vrefmeter)*1e6
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_bias_with_ref_ua = $&idd_bias_with_ref_ua"
.endc
.end
