* quiescent: supply current at 10 uA load
* ============================================================================
* quiescent.sp  Supply current at 10 uA load
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vmeter 0.5
vmeter  vmeter vin 0
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
* The reading comes after 1 ms at 10 uA. Start-up leaves the boost's hold
* node charged for several hundred microseconds, and its bleeder would
* still add to the supply current before that.
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u)

xdut vin 0 vref vout boglet

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through the final reading. Start-up and the idle carry no figure and run
* at the coarse step, which moved no figure
* (doc/notes/transient_convergence.rst).
.param grid=1.8n coarse=250n
.csparam coarse={coarse}
.include step_window.inc
xend    step_window from=1098u span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 20n 1100u 0 $&coarse
rusage time
wrdata quiescent.dat v(vout) i(vmeter) i(vload)
.endc
.end
