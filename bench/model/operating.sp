* model operating points: the regulator closed at four loads
* ============================================================================
* operating.sp  Closed-loop operating points at four loads
* ============================================================================
* Supply, reference and load as in the supply rejection bench.
.include ../../circuit/boglet_core.sp
.include ../../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 dc {vdd}
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
vload vout nload 0
iload nload 0 10m

xdut vin 0 vref vout boglet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter iload dc = 10u
op
wrdata op_10u.dat v(vin) v(vout) v(xdut.xloop.gate) v(xdut.fb) v(vref)

alter iload dc = 100u
op
wrdata op_100u.dat v(vin) v(vout) v(xdut.xloop.gate) v(xdut.fb) v(vref)

alter iload dc = 1m
op
wrdata op_1m.dat v(vin) v(vout) v(xdut.xloop.gate) v(xdut.fb) v(vref)

alter iload dc = 10m
op
wrdata op_10m.dat v(vin) v(vout) v(xdut.xloop.gate) v(xdut.fb) v(vref)
.endc
.end
