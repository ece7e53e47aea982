* startup: start-up, input 0 to vdd in 10 us, 150 Ohm load
* ============================================================================
* startup.sp  Start-up, input 0 to vdd in 10 us, 150 Ohm load
* ============================================================================
.include ../circuit/boglet_core.sp
.include ../circuit/boglet.sp

* supply and reference
vsupply vbuck 0 pwl(0 0 10u {vdd})
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k

* 10 mA at 1.5 V, and nothing before the output rises
rload vout 0 150

.include regulator.inc

* step control
* Breakpoints every grid hold ngspice's step below 0.53 grid, under 1 ns
* through the first 25 us, where the output rises, peaks and settles. The
* reference is read from 40 to 50 us, where nothing moves, at the coarse step.
.param grid=1.8n coarse=20n
.csparam coarse={coarse}
.include step_window.inc
xstart  step_window from=0    span=25u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5n 300u 0 $&coarse
rusage time
wrdata startup.dat v(vin) v(vout) v(xdut.xbias.src)
.endc
.end
