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
* The figures read the falling input from 40 us to the dropout point,
* most of the record, so one uniform 1 ns cap costs less than windows.
.param cap=1n
.csparam cap={cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 20n 240u 0 $&cap
rusage time
wrdata dropout.dat v(vin) v(vout)
.endc
.end
