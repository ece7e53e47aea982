* ============================================================================
* boglet_startup.sp  Current-injection start-up for the reference
* ============================================================================
* The injector is on while the reference carries no current, and the
* reference's own mirror turns it off. The hold node has no static
* pull-down, so nothing but leakage flows after start.

.subckt boglet_startup vin vss pbias nbias

* sense the reference current
* long and narrow: 0.1 uA pulls hold to vin once pbias is down
xp1 hold  pbias vin  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Leakage only, at Vgs = 0. It is wider and shorter than xp1 so that hold
* stays low through a slow input ramp while the reference is off.
xn1 hold  vss   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 130 fF to ground: it outweighs the injector's gate and xp1's drain,
* which couple hold up with a fast input ramp (to 1.08 V at ss_cold on a
* 10 us ramp, which left the regular-threshold injector off); xp1 charges it
* to vin in about 2 us once the reference runs
xc1 hold  vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* injector into the reference diode
* Regular threshold and 1 um long: the lvt 1/0.5 leaked 59 to 70 nA into
* the reference at the fast hot crossings once off.
xp2 nbias hold  vin  vin sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boglet_startup
