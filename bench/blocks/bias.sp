* bias: reference over temperature, sensor tail against pass current
* ============================================================================
* bias.sp  Reference and gate sensor of boglet_bias
* ============================================================================

* supply
vsupply vbuck 0 {vdd}
rbuck   vbuck vin 0.5

* output at 1.5 V, and the amplifier's common source level
voutsrc voutsrc 0 1.5
rout    voutsrc vout 0.5
vcommon common 0 0.5

* reference copy, replica off with its gate at vin
vrefmeter vin vinref 0
xref      vinref 0 vinref vout common nbiasref pbiasref senseref boglet_bias
xstartref vin 0 pbiasref nbiasref boglet_startup

* sensor copy on the pass gate
* The gate is set below vin by vdrive, so the sweep starts with the pass off.
vdrive     vin gatesrc 0
rgate      gatesrc gate 10k
vpassmeter drain vout 0
xpass      vin gate drain boglet_pass
vtailmeter common tail 0
xbias      vin 0 gate vout tail nbias pbias sense boglet_bias
xstart     vin 0 pbias nbias boglet_startup

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sensor curve at the corner's temperature
dc vdrive 0 1.3 1m
wrdata bias_sensor.dat i(vpassmeter) i(vtailmeter)

* reference over the whole temperature range, whatever the corner's own
dc temp -20 85 1
wrdata bias_reference.dat i(vrefmeter)
.endc
.end
