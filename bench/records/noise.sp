* noise: output noise of the regulator
* ============================================================================
* noise.sp  Output noise of the regulator
* ============================================================================
.include ../../circuit/boglet_core.sp
.include ../../circuit/boglet.sp

.param iload=10m

* supply, and reference behind its source resistance
vsupply vbuck 0 dc {vdd} ac 1
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
vload vout nload 0
iload nload 0 {iload}

.include ../regulator.inc

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is named
option sparse
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vout) v(xdut.xbias.src) i(vload)
noise v(vout) vsupply dec 50 10 1meg 1
setplot noise1
wrdata noise.dat all
setplot noise2
wrdata noise_total.dat all
.endc
.end
