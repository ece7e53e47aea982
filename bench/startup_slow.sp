* startup_slow: start-up from a discharged state on a 10 ms input ramp
* ============================================================================
* startup_slow.sp  Start-up on a slow buck soft-start ramp
* ============================================================================
* uic starts every node at 0 V. The ramp is slow enough that displacement
* currents through the reference's parasitics are negligible, so only the
* start-up circuit can bring the reference out of its zero-current state.
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply, 10 ms soft-start
vsupply vbuck 0 pwl(0 0 10m {vdd})
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* 10 uA at 1.5 V
rload vout 0 150k

.include regulator.inc

* step control
* A 1 ns cap over the 10 ms ramp would take ten million steps, and the
* output follows the ramp without ns features, so the ramp runs at the
* coarse cap. Breakpoints every grid hold the step under 1 ns over the
* last 20 us, which the figures read.
.param grid=1.8n coarse=2u
.csparam coarse={coarse}
.include step_window.inc
xend step_window from=10.18m span=20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 1u 10.2m 0 $&coarse uic
rusage time
wrdata startup_slow.dat v(vin) v(vout) v(xdut.xbias.src)
.endc
.end
