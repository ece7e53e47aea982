* boost: droop pull-down and release bleeder on 150 mV steps of vout
* ============================================================================
* boost.sp  Boost helper on driven steps of vout
* ============================================================================

* supply
vsupply vbuck 0 {vdd}
rbuck   vbuck vin 0.5

* output, 150 mV down and back, then 150 mV up and back, 1 us edges
voutsrc voutsrc 0 pwl(0 1.5 30u 1.5 31u 1.35 60u 1.35 61u 1.5
+                     130u 1.5 131u 1.65 200u 1.65 201u 1.5)
rout    voutsrc vout 0.5

* bias from the core's own reference, replica off with its gate at vin
* nbias and pbias come from the real cells so that the helper's currents
* follow the reference over the corner, as they do in the core.
vrefmeter vin vinref 0
vcommon   common 0 0.5
xbias     vinref 0 vinref vout common nbias pbias sense boglet_bias
xstart    vin 0 pbias nbias boglet_startup

* pass gate load
* cload is the pass array's gate at light load (1.9 pF) and its 200 fF wire.
* rload holds the gate within about 0.5 V of vin at the largest pull-down,
* so xn16 stays saturated and the meter reads the mirror's own current.
rload vin  gate 10k
cload vin  gate 2.1p

* meters on the helper's pins
vboostmeter vin    vinboost   0
voutmeter   vout   voutboost  0
vgatemeter  gate   gateboost  0
vtailmeter  common tailboost  0

xboost vinboost 0 voutboost gateboost tailboost nbias pbias boglet_boost

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 260u 0 10n
wrdata boost.dat v(vout) i(vboostmeter) i(voutmeter) i(vgatemeter) i(vrefmeter)
.endc
.end
