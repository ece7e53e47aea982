* ============================================================================
* boglet_boost.sp  Droop gate pull-down and decaying release bleeder
* ============================================================================
* Droop: a common-gate detector takes Cb dv/dt of a fall of vout; the part
* above a dead zone is mirrored onto the pass gate (and a little into the
* tail), so the gate is pulled down once per edge.
* Release: a rise of vout charges a hold node that drives a bleeder at vout.
* The bleeder starts at a few hundred uA and decays over a few us as the
* hold node discharges to its idle level. While it runs the pass carries its
* current, the gate sensor raises the tail, and the loop itself places the
* gate for the load that remains; nothing here ties the gate to a fixed level.

.subckt boglet_boost vin vss vout gate tail nbias pbias

* ---------------------------------------------------------------- droop side
* detector bias: 0.5 uA, a whole reference branch. The detector's input
* conductance is its idle current over n UT, and at 125 nA vout had to fall
* by about n UT ln(80) before the pull-down fired.
xp3 gbias pbias vin     vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate of the common-gate detector, stacked diodes matched to xn1 and xn2
xn8 gbias gbias rbias   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn9 rbias rbias vss     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate detector, idle 125 nA; the diode xn2 sheds a rise at once
xn1 droop gbias coupled vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn2 coupled coupled vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cb = 6 pF: 6 pF x 100 V/us gives 600 uA of detector current on a 1 us edge
* (every MIM here has its top plate first and its bottom plate on vout or vss)
xc1 coupled vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc2 coupled vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc3 coupled vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc4 coupled vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28

* dead zone: xn60 copies xn2 at 3x, so the pull-down sees nothing until the
* detector current is four times its idle; 2/4 rather than 1/2 for xn2, xn9
* and xn60's units, as the dead zone's mismatch set the worst undershoot
xn60 dzd   coupled vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=3 ad=1.16 as=1.74 pd=9.16 ps=13.7
xp60 dzd   dzd   vin    vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp10 droop dzd   vin    vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inhibit: while the bleeder runs, hold pulls dzd down and the dead zone
* opens wide, so the fall of vout that the bleeder itself makes never fires
* the droop side (a 10 mA to 1 mA release fired it without this; 20/1
* since the faster mirror below fired it on a release to 10 uA at ff_hot)
xn61 dzd   hold  vss    vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* gate pull-down: gain 4 in the lvt mirror, 4.3 onto the gate, 1 into the
* tail; the earlier firing needs less gain, and 17 drove vout to 1.7 V
* after the rising edge
* lvt at l=0.7, the shortest that does not leak into pull at idle at ff_hot
* (l=0.5 did); the short mirror makes up for the drawn wiring on droop
xp11 droop droop vin    vin sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.7 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp12 pull  droop vin    vin sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 nf=1 ad=1.62 as=1.62 pd=11.8 ps=11.8
xn15 pull  pull  vss    vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn16 gate  pull  vss    vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn17 tail  pull  vss    vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* reset, 100 nA: a bare diode left pull near 0.3 V for microseconds after a
* droop and held vout high
xn24 pull  nbias vss    vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* -------------------------------------------------------------- release side
* rise detector: Cr = 6 pF into a diode biased at about 8 nA by a follower
* from a replica stack, so its idle is small and mismatch-insensitive
xc5 rise vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc6 rise vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc7 rise vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc8 rise vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
* replica bias: 0.42/20 keeps it near 8 nA from pbias
xp50 rgate pbias vin  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn52 rgate rgate rrep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn53 rrep  rrep  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower matched to xn52, diode matched to xn53
xn51 vin   rgate rise vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn50 rise  rise  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trigger: rise current x8 less a fixed dead zone of about 0.3 uA
xn40 trig  rise  vss  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp40 trig  trig  vin  vin sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp41 trig  pbias vin  vin sky130_fd_pr__pfet_01v8_lvt w=2.4 l=3 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
* charge ceiling: the charge into hold is limited to what xp43 passes from
* pbias, so a large rise (start-up) cannot hold the bleeder on for long and
* the tail share cannot latch the loop
xp43 ceil  pbias vin  vin sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=4 ad=6.96 as=6.96 pd=49.2 ps=49.2
xp42 hold  trig  ceil vin sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold node: the diode xn41 sets the 1/t decay
xn41 hold  hold  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keep-alive: 0.8 to 3 nA into xn41, a copy of the replica's 8 nA, holds
* hold just below the bleeder's turn-on (1.7 to 4 uA of bleeder at idle).
* From 0 V, hold takes the first 0.8 us of a release to charge, and vout
* peaks 30 mV higher.
xn45 keep  rrep  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp44 keep  keep  vin  vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp45 hold  keep  vin  vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vout couples into hold, so the rise itself starts the bleeder at once
xc9  hold vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Ch about 1.5 pF: larger Ch slows the decay, which the gate must track
xc10 hold vss  sky130_fd_pr__cap_mim_m3_1 w=27 l=28
* bleeder 1200x the diode; tail share 24x, about 1/50 of the bleeder
xn42 vout  hold  vss  vss sky130_fd_pr__nfet_01v8_lvt w=600 l=1 nf=24 ad=87 as=87 pd=604 ps=604
xn43 tail  hold  vss  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
.ends boglet_boost
