* ============================================================================
* boglet_core.sp  Regulator core, the drawn cell
* ============================================================================

.subckt boglet_core vin vss vref fb gate vout
xamp   vin vss fb vref gate vout tail pbias sense boglet_error_amp
xbias  vin vss gate vout tail nbias pbias sense boglet_bias
xboost vin vss vout gate tail nbias pbias boglet_boost
xstart vin vss pbias nbias boglet_startup
.ends boglet_core
