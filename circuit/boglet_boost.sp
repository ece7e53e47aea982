* ============================================================================
* boglet_boost.sp  Capacitive droop and rise detectors, offset comparator
* ============================================================================
* Two common-gate detectors take Cb dv/dt of vout through coupling
* capacitors and add it to the amplifier tail. A comparator with a built-in
* offset turns on a vout sink and a tail boost while fb stands more than
* about 25 mV above vref. All three idle at a few tens of nA.

.subckt boglet_boost vin vss vout fb vref tail nbias pbias

* droop detector
* A diode to vss holds coupled at the level of the replica branch, so a
* rise of vout is shed at once and the detector is armed for the next droop.
xp3 gbias pbias vin     vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn8 gbias gbias rbias   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn9 rbias rbias vss     vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* common-gate nfet, idle 8 nA; a droop draws Cb dv/dt from the tail
xn1 tail  gbias coupled vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn2 coupled coupled vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 pF: 12 uA at a droop of 2 V/us
xc1 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc2 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc3 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc4 vout coupled sky130_fd_pr__cap_mim_m3_1 w=27 l=28

* rise detector
* mirror image of the droop detector: a pfet diode from vin sheds droops
xn12 hbias nbias vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp6 hbias hbias sbias   vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp7 sbias sbias vin     vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* common-gate pfet; a rise pushes Cb dv/dt through it
xp8 rpump hbias raised  vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp9 raised raised vin   vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc6 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc7 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc8 vout raised sky130_fd_pr__cap_mim_m3_1 w=27 l=28
* Mirror 1:1 into the tail. A gain of 8 here, and of 16 after the droop
* detector, cut the undershoot by only 60 mV and multiplied the idle
* mismatch into 4 uA of tail at ff_hot, which cost 25 degrees of margin.
xn13 rpump rpump vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn14 tail  rpump vss    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-side comparator, 0.3 uA tail
xn3 ctail nbias vss   vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 nf=1 ad=1.39 as=1.39 pd=10.2 ps=10.2
* W ratio 8/4 sets the trip point nUT ln(2), about 25 mV of fb; long
* devices, because DIBL in the output pair device alone moved it by 10 mV
xn4 cdiode fb   ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 high   vref ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp1 cdiode cdiode vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 high   cdiode vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vout sink and tail boost, off while high is low
* sink about 150 uA with high near vin
xn6 vout high vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 tail high vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boglet_boost
