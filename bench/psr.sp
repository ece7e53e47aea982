* psr: supply rejection at one load
* ============================================================================
* psr.sp  Supply rejection at one load
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

.param iload=10m

* supply with AC, and reference
vsupply vbuck 0 dc {vdd} ac 1
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
vload vout nload 0
iload nload 0 {iload}

xdut vin 0 vref vout boglet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vout)
ac dec 20 10 100meg
wrdata psr.dat v(vout) v(vin)
.endc
.end
