* load_mid: load steps through an intermediate load, 1 us edges
* ============================================================================
* load_mid.sp  Load steps through 1 mA, 1 us edges
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink: 10 uA, 1 mA, 10 mA, 1 mA, 10 uA, 1 us edges
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 30u 10u 31u 1m 50u 1m 51u 10m 70u 10m 71u 1m
+                 90u 1m 91u 10u)

xdut vin 0 vref vout boglet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 120u 0 20n
wrdata load_mid.dat v(vout) i(vload)
.endc
.end
