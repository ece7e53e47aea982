* amplifier: open-loop gain, offset and gm of the error amplifier
* ============================================================================
* amplifier.sp  Error amplifier on its pass gate, two tail currents
* ============================================================================

* supply
vsupply vbuck 0 {vdd}
rbuck   vbuck vin 0.5

* inputs, fb behind the divider's 72 kOhm and vref behind 10 kOhm
vfb     fbsrc   0   0.9
rfb     fbsrc   inp 72k
vrefsrc vrefsrc 0   0.9
rref    vrefsrc inn 10k

* pass gate load, drain and Cc at 1.5 V
vdrain     vout  0     1.5
vpassmeter drain vout  0
xpass      vin   out   drain boglet_pass
cgate      out   0     200f

xamp vin 0 inp inn out vout tail pbias sense boglet_error_amp

* buffer bias as the bias block gives it: 0.5 uA into a pbias diode, and
* the sensed share of the tail into a copy of the sense diode
xpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipbias pbias 0     0.5u
xsense sense sense 0   0   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
isense vin   sense 0.03u

* tail sink
* rtail is the output resistance of the bias cell's tail pin, read at
* slow_cold: 8 MOhm near 0.3 uA and 350 kOhm near 17 uA. itail makes up the
* rest at the tail's own voltage, 0.43 V and 0.30 V. The tail floor is 0.5 uA.
vtailmeter tail sink 0
itail      sink 0    0.6u
rtail      sink 0    8meg

* output hold for gm, open until rhold is altered
rhold out  hold 1e15
vhold hold 0    1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* light-load tail, 15 uA of pass current
* The count of samples above the target indexes the first sample at or
* below it, whose output level is then held for the gm sweep.
dc vfb 0.86 0.94 20u
wrdata amplifier_light.dat v(inp) v(inn) v(out) i(vpassmeter) i(vtailmeter)
let above = i(vpassmeter) gt 15u
let level = v(out)[mean(above) * length(above)]
alter vhold dc = level
alter rhold = 1m
dc vfb 0.86 0.94 20u
wrdata amplifier_light_held.dat v(inp) v(inn) v(out) i(vhold) i(vtailmeter)

* full-load tail, 10 mA of pass current
alter rhold = 1e15
alter itail dc = 16.5u
alter isense dc = 16.5u
alter rtail = 350k
dc vfb 0.86 0.94 20u
wrdata amplifier_full.dat v(inp) v(inn) v(out) i(vpassmeter) i(vtailmeter)
let above = i(vpassmeter) gt 10m
let level = v(out)[mean(above) * length(above)]
alter vhold dc = level
alter rhold = 1m
dc vfb 0.86 0.94 20u
wrdata amplifier_full_held.dat v(inp) v(inn) v(out) i(vhold) i(vtailmeter)
.endc
.end
