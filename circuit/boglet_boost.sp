* ============================================================================
* boglet_boost.sp  Droop gate pull-down, release clamp, offset comparator
* ============================================================================
* A common-gate detector takes Cb dv/dt of a droop; the part above a dead
* zone is mirrored with a gain of 32 onto the pass gate. A rise detector
* adds Cb dv/dt of a rise to the tail. While fb stands more than about
* 25 mV above vref a comparator sinks vout and ties the gate to a replica.

.subckt boglet_boost vin vss vout fb vref gate tail nbias pbias

* droop detector bias
* 125 nA, a quarter of a reference branch
xp3 gbias pbias vin     vin sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 gbias gbias rbias   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn9 rbias rbias vss     vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* droop detector
* matched to the replica, idle 125 nA; the diode sheds a rise at once
xn1 droop gbias coupled vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn2 coupled coupled vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 pF
xc1 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc2 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc3 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc4 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28

* dead zone
* The threshold source is four times the idle. At twice the idle the
* light-load error at ff_hot and 1.95 V rose to 1.7 %.
xp10 droop pbias vin    vin sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate pull-down
* gain 4, then 8 onto the gate and 1 into the tail
xp11 droop droop vin    vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12 pull  droop vin    vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn15 pull  pull  vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn16 gate  pull  vss    vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn17 tail  pull  vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A bare diode left pull near 0.3 V for microseconds after a droop and held
* vout 20 mV high; 50 nA pulls it down.
xn24 pull  nbias vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* off while the sink runs
xn18 pull  high  vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rise detector
* mirror image of the droop detector: a pfet diode from vin sheds droops
xn12 hbias nbias vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp6 hbias hbias sbias   vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp7 sbias sbias vin     vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 rpump hbias raised  vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp9 raised raised vin   vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc6 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc7 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc8 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
* 1:1 into the tail
xn13 rpump rpump vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn14 tail  rpump vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side comparator, 0.3 uA tail
xn3 ctail nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 nf=1 ad=1.39 as=1.39 pd=10.2 ps=10.2
* W ratio 8/4 sets the trip point nUT ln(2), about 25 mV of fb; long
* devices, because at L = 1 um the pair's unequal drain voltages moved it
* by about 5 mV
xn4 cdiode fb   ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 high   vref ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp1 cdiode cdiode vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 high   cdiode vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vout sink
* about 150 uA with high near vin
xn6 vout high vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release clamp
* While high, the gate is tied to a 1/60 replica at 70 nA, about 4 uA of
* pass current, instead of being driven to vin by a tail boost; the slow
* light-load amplifier then has little left to bring back.
xp20 vclamp vclamp vin  vin sky130_fd_pr__pfet_01v8 w=42 l=0.18 nf=10 ad=6.3 as=6.3 pd=50.4 ps=50.4
xn20 vclamp nbias  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
* inverter, 52 nA pull-up; high idles near 0.45 V
xn21 open   high   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp21 open   pbias  vin  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch
xp22 gate   open   vclamp vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends boglet_boost
