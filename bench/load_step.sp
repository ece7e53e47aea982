* load_step: load step 10 uA to 10 mA and back, 1 us edges
* ============================================================================
* load_step.sp  Load step 10 uA to 10 mA and back, 1 us edges
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink, 1 us edges, 10 us plateau
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 60u 10u 61u 10m 71u 10m 72u 10u)

xdut vin 0 vref vout boglet

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through both edges and the readings. Start-up carries no figure and runs
* at the coarse step, which moved no figure (doc/notes/transient_convergence.rst).
.param grid=1.8n coarse=20n
.csparam coarse={coarse}
.include step_window.inc
xrise   step_window from=58u  span=7u
xfall   step_window from=69u  span=7u
xend    step_window from=98u  span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 100u 0 $&coarse
rusage time
wrdata load_step.dat v(vout) i(vload)
.endc
.end
