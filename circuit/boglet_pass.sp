* ============================================================================
* boglet_pass.sp  Common-source PMOS pass array
* ============================================================================
* Eight devices of 312 um stand for the drawn array of 2.5 mm, so the
* transient benches keep a short solver matrix.

.subckt boglet_pass vin gate vout
* W 2.5 mm: 80 mV dropout at ss_cold; L 0.18, since at L 0.15 the
* array leaked 16 uA at ff_hot with the gate near vin and lost regulation
xp1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp2 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp3 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp4 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp5 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp6 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp7 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
xp8 vout gate vin vin sky130_fd_pr__pfet_01v8 w=312 l=0.18 nf=40 ad=46.4 as=46.4 pd=332 ps=332
.ends boglet_pass
