* stability: loop gain, broken at the amplifier input
* ============================================================================
* stability.sp  Loop gain, broken at the amplifier input
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 dc {vdd}
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink
vload vout nload 0
iload nload 0 {iload}

* Series voltage and shunt current injection between the divider tap and
* the amplifier input, run one after the other for the double injection.
vinject fbamp fbdiv dc 0 ac 1
iinject 0 fbamp dc 0 ac 0
xdut vin 0 vref vout fbdiv fbamp boglet_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(vout)
ac dec 40 10 1g
wrdata stability.dat v(fbamp) v(fbdiv)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 1g
wrdata stability_i.dat i(vinject)
.endc
.end
