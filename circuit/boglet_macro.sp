* ============================================================================
* boglet_macro.sp  Netlist of the drawn boglet macro
* ============================================================================
* The macro's LVS and its own row compare against this. The regulator's
* rows use boglet in boglet.sp, which adds the wiring between the leaves
* as wire loads taken from the macro's extraction.

.subckt boglet vin vss vref vout
xcore vin vss vref fb gate vout boglet_core
xpass vin gate vout boglet_pass
xdiv  vout fb vss boglet_divider
xcap  vout vss boglet_cap
.ends boglet
