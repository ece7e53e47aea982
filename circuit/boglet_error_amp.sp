* ============================================================================
* boglet_error_amp.sp  Error amplifier with current-buffer compensation
* ============================================================================
* fb drives the diode side (inp) and vref the output side (inn), so the
* amplifier is non-inverting into the inverting pass device. The tail
* current is sunk from the tail node by the bias and boost blocks.
*
* Most of the compensation reaches the gate through common-gate buffers
* whose sources sit near vss, so at the ripple frequency the gate is not
* tied to vout. Each buffer has a copy on the diode side, so the mirror
* carries its idle current on both sides and the pair sees no offset.

.subckt boglet_error_amp vin vss inp inn out vout tail pbias sense

* input pair
* 20 um2 each for 1.7 mV offset sigma; weak inversion at the light-load tail
xn1  diode inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4
xn2  out   inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4

* mirror load
* lvt for headroom at ss_cold; 81 um2 each for 1.7 mV offset sigma
xp1  diode diode vin   vin sky130_fd_pr__pfet_01v8_lvt w=18 l=4.5 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
xp2  out   diode vin   vin sky130_fd_pr__pfet_01v8_lvt w=18 l=4.5 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9

* loop buffer, Cc2 from vout into buf
* wide so that buf stays in weak inversion and low at 10 mA, ss_cold, where
* the gate is 0.65 V; the diode clamps buf on a fast rise of vout
xn3  out   vcn   buf   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn4  buf   buf   vss   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn5  diode vcn   bufd  vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn6  bufd  bufd  vss   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4

* supply buffer, Cff from vin into buf2
* apart from buf, so that a load edge does not disturb it; sharing one
* node left a 29 mV dip after the release through 1 mA at ss_hot
xn7  out   vcn   buf2  vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn8  buf2  buf2  vss   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn9  diode vcn   bufd2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn10 bufd2 bufd2 vss   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4

* buffer bias, vcn from a stack matched to xn3 and xn4
* 0.15 uA from pbias plus a sixteenth of the sensed current. A larger share
* keeps buf and buf2 high, so a gate pulled low drags both capacitors up
* again and vout overshoots after start-up.
xn11 vcn   vcn   rep   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xn12 rep   rep   vss   vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
xp3  vcn   pbias vin   vin sky130_fd_pr__pfet_01v8_lvt w=2.4 l=6 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
xp4  share share vin   vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp5  vcn   share vin   vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn13 share sense vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation: 3 pF Miller, 3 pF into the loop buffer, 6 pF from vin
* Cff is about Cc1 plus the pass array's Cgd and the gate wiring, so the
* gate follows vin at the ripple frequency; top plates first, and every
* bottom plate on vout or vin
xc1  out   vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc2  out   vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc3  buf   vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc4  buf   vout sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc5  buf2  vin  sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc6  buf2  vin  sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc7  buf2  vin  sky130_fd_pr__cap_mim_m3_1 w=27 l=28
xc8  buf2  vin  sky130_fd_pr__cap_mim_m3_1 w=27 l=28
.ends boglet_error_amp
