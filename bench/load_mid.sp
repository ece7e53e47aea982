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

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through the four edges and the readings. Start-up carries no figure and
* runs at the coarse step (doc/notes/transient_convergence.rst).
.param grid=1.8n coarse=20n
.csparam coarse={coarse}
.include step_window.inc
xrise_1m      step_window from=28u  span=7u
xrise_10m     step_window from=48u  span=7u
xrelease_1m   step_window from=68u  span=7u
xrelease_10u  step_window from=88u  span=7u
xend          step_window from=118u span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 120u 0 $&coarse
rusage time
wrdata load_mid.dat v(vout) i(vload)
.endc
.end
