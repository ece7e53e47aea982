* startup_off: reference with no start-up cell on a 1 ms input ramp
* ============================================================================
* startup_off.sp  Reference alone, injector removed, slow ramp
* ============================================================================
* The start-up cell is left out, so only leakage and displacement currents
* can lift the reference out of its zero-current state, where uic starts it.

* supply, 1 ms ramp
vsupply vbuck 0 pwl(0 0 1m {vdd})
rbuck   vbuck vin 0.5

* separate meters for the reference and the cascode bias
vrefmeter vin vinref 0
vcasmeter vin vincas 0

* tail at the amplifier's common source level
vcommon common 0 0.5

xbias vinref 0 vinref vincas common nbias pbias sense boglet_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 1u 3m 0 2u uic
wrdata startup_off.dat v(vin) i(vrefmeter)
.endc
.end
