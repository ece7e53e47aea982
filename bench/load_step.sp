* load_step: load step 10 uA to 10 mA and back, 1 us edges
* ============================================================================
* load_step.sp  Load step 10 uA to 10 mA and back, 1 us edges
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vmeter 0.5
vmeter  vmeter vin 0
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink, 1 us edges, 10 us plateau
* The first edge comes after 1 ms at 10 uA. Start-up leaves the boost's hold
* node charged for several hundred microseconds, and an edge before it is
* back at idle finds the bleeder already running.
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 1060u 10u 1061u 10m 1071u 10m 1072u 10u)

xdut vin 0 vref vout boglet

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through both edges and the readings. Start-up and the idle carry no figure
* and run at the coarse step, which moved no figure
* (doc/notes/transient_convergence.rst).
.param grid=1.8n coarse=250n
.csparam coarse={coarse}
.include step_window.inc
xrise   step_window from=1058u span=7u
xfall   step_window from=1069u span=7u
xend    step_window from=1098u span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 1100u 0 $&coarse
rusage time
wrdata load_step.dat v(vout) i(vload) i(vmeter)
.endc
.end
