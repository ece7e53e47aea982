* ============================================================================
* regulator.inc  The regulator wired with its core at the top of the deck
* ============================================================================
* As boglet_loop in circuit/boglet.sp, for benches that probe the core's
* inner nodes: a probe through one level reaches the extracted core too.
xdut  vin 0 vref fb gate vout boglet_core
xpass vin gate vout boglet_pass
xdiv  vout fb 0 boglet_divider
xcap  vout 0 boglet_cap
xwire vin 0 gate vout fb boglet_wiring
