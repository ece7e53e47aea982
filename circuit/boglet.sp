* ============================================================================
* boglet.sp  Boglet top level with estimated wire loads
* ============================================================================
* boglet_loop brings the divider tap and the amplifier input out apart,
* so the stability bench can break the loop there. boglet joins them.

.subckt boglet_loop vin vss vref vout fbdiv fbamp
xcore vin vss vref fbamp gate vout boglet_core
xpass vin gate vout boglet_pass
xdiv  vout fbdiv vss boglet_divider
xcap  vout vss boglet_cap

* wire loads
* gate runs across the pass array; the others are short
cgate  gate  vss 200f
cvout  vout  vss 300f
cfbdiv fbdiv vss 20f
cfbamp fbamp vss 20f
cvref  vref  vss 30f
.ends boglet_loop

.subckt boglet vin vss vref vout
xloop vin vss vref vout fb fb boglet_loop
.ends boglet
