* dropout: dropout at 10 mA, input swept down from 1.95 V
* ============================================================================
* dropout.sp  Dropout at 10 mA, input swept down from 1.95 V
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply, down from 1.96 V at 2.5 mV/us, so the pin crosses 1.95 V
vsupply vbuck 0 pwl(0 0 10u 1.96 40u 1.96 240u 1.46)
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10m)

xdut vin 0 vref vout boglet

* step control
* The input falls 0.05 mV in a 20 ns step, and a 1 ns cap through start-up
* moved no figure (doc/notes/transient_convergence.rst).
.param coarse=20n
.csparam coarse={coarse}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 20n 240u 0 $&coarse
rusage time
wrdata dropout.dat v(vin) v(vout)
.endc
.end
