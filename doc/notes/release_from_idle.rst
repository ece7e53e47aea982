Release edge from a long idle
=============================

**Seen.** With its load edges moved 1 ms after the input ramp, the
load-step bench settled in 3.54 us after the 10 mA to 10 uA release at
ss_cold, against 1.87 us with the edge 50 us after the ramp, and vout
peaked at 1.711 V instead of 1.681 V (``signoff sim signoff/boglet.toml
load_step --corner ss_cold`` on the circuits of c9b6a6a, every leaf
extracted). ss_hot gave 3.25 us and tt 2.29 us. Through 1 mA the release
to 10 uA settled in 5.39 us at tt with a dip of 16.2 mV (``load_mid``).
The former benches applied their first edge 20 to 50 us after the ramp
and missed it.

**Cause.** Start-up charges the bleeder's hold node, which drained only
through the diode xn41 and a 13 nA sink (xn44). At ss_cold it was still at
0.39 V at 60 us, 0.21 V at 200 us, and near 0 V after about 500 us, so a
bench edge at 60 us found the bleeder already biased at the edge of
conduction. From 0 V the rise detector's charge ceiling needed the first
0.8 us of the release to lift hold to the bleeder's threshold, and the
bleeder that it then fired took 2 us more to bring vout within 15 mV.

**Fix.** The benches apply their first edge, and quiescent its reading,
after 1 ms at 10 uA, and each refuses a reading unless the supply current
was steady within 0.5 % over the 100 us before it. In the boost the sink
is replaced by a keep-alive, a copy of the rise replica's 8 nA (xn45,
nlvt 0.42/12) mirrored by xp44 and xp45 into xn41: 0.8 to 3 nA, which
holds hold at 0.24 to 0.36 V and the bleeder at 1.7 to 4.1 uA at idle
(DC operating point at the four corners). Before the layout was changed,
each candidate was tried on c9b6a6a's extracted core with its netlist
edited by hand, in a copy of the load-step deck with the edges at 1060 and
1071 us. The idle draw is the supply current less the load just before
the first edge. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Hold node at idle
     - Settling, ss_cold
     - Settling, ss_hot
     - Idle draw, tt
   * - 13 nA sink (as found)
     - 3.54 us
     - 3.25 us
     - 10.9 uA
   * - Larger charge into hold (xp42 four times wider)
     - 2.31 us
     -
     -
   * - 1 nA ideal source, no sink
     - 1.90 us
     - 2.08 us
     - 12.8 uA
   * - Eight pfets 0.42/20 in series from pbias
     - 1.94 us
     - 2.12 us
     - 12.8 uA
   * - Copy of the replica, xn45 0.5/8
     - 1.86 us
     - 2.02 us
     - 15.5 uA
   * - Copy of the replica, xn45 0.42/12 (adopted)
     - 1.92 us
     - 2.11 us
     - 13.6 uA

A wider charge path leaves the release peak at 1.711 V, because hold still
starts from 0 V. The series stack needs seven inner nets, and xn45 at
0.5/8 breaks the 15 uA stretch of the quiescent current. The adopted
keep-alive was first drawn in the release side's own level, beside xp42
and the replica, which made that level the widest and the core 16.5 um
wider (181.3 um). It now sits in the gap left of the bleeder, with x_rrep
linked down to it, and the core is 164.2 um wide. With every leaf
extracted and the benches from the idle state (``make signoff`` on
713b8ee), settling is 1.64, 1.92, 2.11 and 1.49 us at tt, ss_cold, ss_hot
and ff_hot, at most 2.54 us over the 60 mismatch samples, and 2.68 us
through 1 mA at ss_hot. The twelve crossings of 1.75 and 1.95 V with -20
and 85 C for tt, ss and ff settle within 2.11 us in load_step and 2.68 us
in load_mid (the record of the block benches at the crossings, section 10).
The bleeder's idle current costs 2.7 uA of quiescent current at tt.
