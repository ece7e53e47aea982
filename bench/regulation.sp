* regulation: output error over load, and reference gain
* ============================================================================
* regulation.sp  Output error over load, and reference gain
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vmeter 0.5
vmeter  vmeter vin 0
vrefsrc vrefsrc 0 pwl(0 0.9 180u 0.9 181u 0.91)
rref    vrefsrc vref 10k

* load sink, 1 us edges
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 80u 10u 81u 1m 130u 1m 131u 10m 230u 10m)

xdut vin 0 vref vout boglet

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through start-up, each edge and the four readings: 37 of the 230 us,
* a third of the steps of a uniform 1 ns cap.
.param grid=1.8n coarse=50n
.csparam coarse={coarse}
.include step_window.inc
xstart     step_window from=0    span=14u
xto_1m     step_window from=78u  span=7u
xto_10m    step_window from=128u span=7u
xref_step  step_window from=178u span=7u
xend       step_window from=228u span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 20n 230u 0 $&coarse
rusage time
wrdata regulation.dat v(vout) v(vrefsrc) i(vload)
.endc
.end
