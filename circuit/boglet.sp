* ============================================================================
* boglet.sp  Boglet top level with estimated wire loads
* ============================================================================
* boglet_loop brings the divider tap and the amplifier input out apart,
* so the stability bench can break the loop there. boglet joins them.

* wiring between the leaves, from the drawn macro's extraction less the
* leaves' own (layout/wire_loads.py); each leaf's wiring comes from its
* extraction, and vref adds 2 fF
.subckt boglet_wiring vin vss gate vout fbdiv
cgate  gate  vss 51f
cfbdiv fbdiv vss 0.1f
cgvin  gate  vin 15f
cvout  vout  vss 267f
cvin   vin   vss 337f
cinout vin   vout 16f
.ends boglet_wiring

.subckt boglet_loop vin vss vref vout fbdiv fbamp
xcore vin vss vref fbamp gate vout boglet_core
xpass vin gate vout boglet_pass
xdiv  vout fbdiv vss boglet_divider
xcap  vout vss boglet_cap

xwire vin vss gate vout fbdiv boglet_wiring
.ends boglet_loop

.subckt boglet vin vss vref vout
xloop vin vss vref vout fb fb boglet_loop
.ends boglet
