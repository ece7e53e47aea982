* load_mid: load steps through an intermediate load, 1 us edges
* ============================================================================
* load_mid.sp  Load steps through 1 mA, 1 us edges
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vmeter 0.5
vmeter  vmeter vin 0
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* load sink: 10 uA, 1 mA, 10 mA, 1 mA, 10 uA, 1 us edges
* The first edge comes after 1 ms at 10 uA, once the boost's hold node is
* back at idle after start-up (as in load_step).
vload vout nload 0
iload nload 0 pwl(0 0 10u 0 11u 10u 1030u 10u 1031u 1m 1050u 1m 1051u 10m 1070u 10m
+                 1071u 1m 1090u 1m 1091u 10u)

xdut vin 0 vref vout boglet

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through the four edges and the readings. Start-up and the idle carry no
* figure and run at the coarse step (doc/notes/transient_convergence.rst).
.param grid=1.8n coarse=250n
.csparam coarse={coarse}
.include step_window.inc
xrise_1m      step_window from=1028u span=7u
xrise_10m     step_window from=1048u span=7u
xrelease_1m   step_window from=1068u span=7u
xrelease_10u  step_window from=1088u span=7u
xend          step_window from=1118u span=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 1120u 0 $&coarse
rusage time
wrdata load_mid.dat v(vout) i(vload) i(vmeter)
.endc
.end
