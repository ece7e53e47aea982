* sensor: gate sensor's tail against the pass current
* ============================================================================
* sensor.sp  Gate sensor's tail against the pass current
* ============================================================================
* The pass gate is swept with vout held at 1.5 V. Each copy of the core has
* its fb far from vref, so its whole tail flows out of the gate pin on one
* copy and into it on the other.
.include ../circuit/boglet_core.sp
.include ../circuit/boglet_pass.sp

* supply, output and the swept gate
vin   vin    0 {vdd}
vout  vout   0 1.5
vref  vref   0 0.9
vsg   vin gate 0.5
vhigh fbhigh 0 1.2
vlow  fblow  0 0.6

* pass array
vpass_in vin pass_in 0
xpass pass_in gate vout boglet_pass

* cores with the whole tail steered to one side of the pair
vhigh_gate gate high_gate 0
xhigh vin 0 vref fbhigh high_gate vout boglet_core
vlow_gate  gate low_gate  0
xlow  vin 0 vref fblow  low_gate  vout boglet_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsg 0 1.1 5m
wrdata sensor.dat i(vpass_in) i(vhigh_gate) i(vlow_gate)
.endc
.end
