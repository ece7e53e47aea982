* startup: reference start-up on a 1 ms input ramp
* ============================================================================
* startup.sp  Reference with its start-up injector, slow ramp
* ============================================================================
* uic starts every node at 0 V, so the reference begins in its
* zero-current state.

* supply, 1 ms ramp
vsupply vbuck 0 pwl(0 0 1m {vdd})
rbuck   vbuck vin 0.5

* separate meters for the reference, the cascode bias and the injector
vrefmeter   vin vinref   0
vcasmeter   vin vincas   0
vstartmeter vin vinstart 0

* tail at the amplifier's common source level
vcommon common 0 0.5

xbias  vinref   0 vinref vincas common nbias pbias sense boglet_bias
xstart vinstart 0 pbias nbias boglet_startup

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 1u 3m 0 2u uic
wrdata startup.dat v(vin) i(vrefmeter) i(vstartmeter)
.endc
.end
