Undershoot at converged steps
=============================

**Seen.** With the transient benches capped at 1 ns through each edge, the
undershoot of the 10 uA to 10 mA step on the extracted core of 355cc47
read 196.0 mV at ss_hot, against 177.2 mV with the former 20 ns cap (a
uniform 0.5 ns cap gave 196.3 mV). Two mismatch samples at ss_hot then
passed 200 mV, so ``load_step_mismatch_undershoot`` was not met, and the
undershoot row kept 2 % of margin.

**Cause.** Inner nodes of the boost, saved through the edge at ss_hot,
show the pull-down firing about 90 ns into the edge, when vout has already
fallen by 190 mV, and then pulling the gate from 1.31 V to 0.91 V in 25 ns.
The common-gate detector idles at 125 nA, so its input conductance is
about 3 uS, and with Cb = 6 pF its time constant is about 2 us. Cb's
displacement current therefore mostly moves the detector's source with
vout, and the detector's current only grows as e to the fall over n UT.
Reaching the few uA that the pull-down mirror needs takes a fall of about
n UT ln(80). The late and hard firing also overdrives the pass, and vout
peaked at 1.71 V after the rising edge.

**Fix.** The detector's idle current was raised to 0.5 uA (xp3 4/3, one
whole reference branch), so that it fires earlier, and the gain onto the
gate was lowered from 17 to 4.3 (xn16 3/0.5), so the
earlier firing no longer drives vout above 1.65 V after the rising edge.
The added idle current is about 1.9 uA (the detector, its bias stack and
the dead-zone copy).

Attempts, each on the extracted core with ``signoff sim
signoff/boglet.toml load_step --corner CORNER --samples 0`` and the step
capped at 1 ns, read with the measurement that times each edge from the
end of the plateau before it. The rise peak is the highest vout between
the rising and the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step (detector idle, gate gain)
     - Undershoot, ss_hot
     - Rise peak, ss_hot
     - Undershoot, ff_hot
     - Rise peak, ff_hot
   * - 355cc47 (125 nA, 17)
     - 196.0 mV
     - 1.713 V
     -
     -
   * - 375 nA, 8.6
     - 153.0 mV
     - 1.670 V
     - 138.5 mV
     - 1.674 V
   * - 0.5 uA, 8.6
     - 144.0 mV
     - 1.674 V
     - 131.3 mV
     - 1.676 V
   * - 0.5 uA, 8.6, reset xn24 doubled
     - 145.4 mV
     - 1.673 V
     - 133.4 mV
     - 1.676 V
   * - 0.5 uA, 7.1
     - 147.8 mV
     - 1.652 V
     - 135.4 mV
     - 1.649 V
   * - 375 nA, 5.7
     - 162.1 mV
     - 1.619 V
     - 148.9 mV
     - 1.618 V
   * - 0.5 uA, 5.7
     - 152.9 mV
     - 1.624 V
     - 141.5 mV
     - 1.619 V
   * - 0.5 uA, 4.3 (kept)
     - 160.7 mV
     - 1.590 V
     - 150.6 mV
     - 1.585 V

A sweep on the schematic core first (idle 250, 375 and 500 nA, gain 17,
11.4 and 8.6) showed the same trend: each doubling of the idle current
took about 30 mV off the undershoot, and the gain set the peak after the
rising edge. Doubling the reset current of the pull node (xn24 3.2/2) did
not help. With 0.5 uA and a gain of 5.7 the 30 mismatch samples at
ss_hot reached 163.8 mV but peaked at 1.650 V after the rising edge
(sample 28), so the gain was lowered once more. The figures of the kept
circuit at every corner and over mismatch are those of the closing run,
in the datasheet.

The release overshoot grows as the gain falls (on the schematic sweep at
ff_hot with 0.5 uA of idle, 256 mV at a gain of 17 and 283 mV at 8.6),
and no row judges it.
