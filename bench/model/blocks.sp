* model blocks: the regulator's blocks at a closed-loop operating point
* ============================================================================
* blocks.sp  Blocks held at the regulator's operating point
* ============================================================================
* The characterising command writes the operating point's .param lines and
* the analyses ahead of this deck. Every block port has its own ammeter.

* operating point
vin    vin    0 {vin_op}
vout   vout   0 {vout_op}
vgate  gate   0 {gate_op}
vfb    fb     0 {fb_op}
vref   vref   0 {vref_op}
vhigh  fbhigh 0 {vref_op+0.3}
vlow   fblow  0 {vref_op-0.3}

* pass array
vpass_in   vin  pass_in   0
vpass_gate gate pass_gate 0
vpass_out  vout pass_out  0
xpass pass_in pass_gate pass_out boglet_pass

* core at the operating point
vcore_in   vin  core_in   0
vcore_gate gate core_gate 0
vcore_out  vout core_out  0
vcore_fb   fb   core_fb   0
xcore core_in 0 vref core_fb core_gate core_out boglet_core

* cores with the whole tail steered to one side of the pair
vhigh_gate gate high_gate 0
xhigh vin 0 vref fbhigh high_gate vout boglet_core
vlow_gate  gate low_gate  0
xlow  vin 0 vref fblow  low_gate  vout boglet_core

* divider and output capacitor
vdiv_out vout div_out 0
xdiv div_out div_tap 0 boglet_divider
vcap cap 0 dc 0 ac 0
xcap cap 0 boglet_cap
