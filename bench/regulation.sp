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
* Every figure is a settled plateau, so the whole record runs at the coarse
* step. A 1 ns cap through start-up moved no reading by more than 1e-5 %
* (doc/notes/transient_convergence.rst).
.param coarse=50n
.csparam coarse={coarse}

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
