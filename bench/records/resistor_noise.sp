* resistor_noise: thermal noise of the lone poly resistors
* ============================================================================
* resistor_noise.sp  Thermal noise of the lone poly resistors
* ============================================================================

* the divider's unit and the reference's segment, each fed 1 uA so that
* the operating point gives its resistance
ibody    0 nbody    dc 1u ac 1
xbody    nbody    0 0 sky130_fd_pr__res_high_po w=1 l=184
isegment 0 nsegment dc 1u
xsegment nsegment 0 0 sky130_fd_pr__res_high_po_0p69 w=0.69 l=35

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is named
option sparse
set wr_singlescale
set wr_vecnames
op
wrdata resistor_op.dat v(nbody) v(nsegment)
* one run across both, split by the per-device summary
noise v(nbody, nsegment) ibody dec 10 1k 100k 1
setplot noise1
wrdata resistor_noise.dat all
.endc
.end
