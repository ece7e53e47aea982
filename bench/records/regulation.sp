* regulation: load and line regulation from a slow transient
* ============================================================================
* regulation.sp  Load and line regulation from a slow transient
* ============================================================================
.include ../../circuit/boglet_core.sp
.include ../../circuit/boglet.sp

* supply from 1.75 V to 1.95 V, 10 us edges
vsupply vbuck 0 pwl(0 0 10u 1.75 500u 1.75 510u 1.95)
rbuck   vbuck vmeter 0.5
vmeter  vmeter vin 0
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink, 10 uA to 10 mA and back, 10 us edges; light load settles
* slowest at the slow corners, so its plateaus last 390 us
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 400u 10u 410u 10m 600u 10m 610u 10u)

.include ../regulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 50n 1000u 0 100n
wrdata regulation.dat v(vout) v(vbuck) i(vload) v(xdut.xbias.src)
.endc
.end
