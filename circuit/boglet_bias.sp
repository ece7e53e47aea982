* ============================================================================
* boglet_bias.sp  Beta-multiplier reference and cascoded gate-voltage sensor
* ============================================================================
* The replica sees the pass gate and vin, as one pass finger does, and its
* drain is held near vout by a cascode so that its current tracks the pass
* current over the whole load range. That current, plus a floor from the
* reference, is the amplifier's tail.

.subckt boglet_bias vin vss gate vout tail nbias pbias sense

* constant-gm reference, 0.5 uA a branch
* K = 4 in weak inversion: I = n UT ln(4) / R, about 0.5 uA with 100 kOhm
xn1 nbias nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn2 pbias nbias src   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8  as=5.8  pd=41.4 ps=41.4
* drawn as six segments of 35 um in series, each with its own contact heads
xr1a src   r1    vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xr1b r1    r2    vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xr1c r2    r3    vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xr1d r3    r4    vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xr1e r4    r5    vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xr1f r5    vss   vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=35
xp1 nbias pbias vin   vin sky130_fd_pr__pfet_01v8_lvt w=4  l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 pbias pbias vin   vin sky130_fd_pr__pfet_01v8_lvt w=4  l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail floor, 0.5 uA: the light-load loop settles a release to 10 uA in time
* and rejects ripple from the gate sensor alone
xn3 tail  nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascode bias, vcas one Vsg below vout
* 0.2 uA from the reference plus half the sensed current, so xp3 runs at
* the density of the cascode xp5 at every load and rdrain stays at vout
xn4 vcas  nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xn7 vcas  sense vss   vss sky130_fd_pr__nfet_01v8_lvt w=2   l=1 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xp3 vcas  vcas  vout  vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* gate-voltage sensor
* replica of 1/594 of the pass array, same L, one instance
xp4 rdrain gate vin   vin sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* cascode holds rdrain near vout; wide so its Vsg moves little with load
xp5 sense vcas rdrain vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
xn5 sense sense vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 tail  sense vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends boglet_bias
