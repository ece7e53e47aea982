Load step attempts
==================

The load-step rows are judged by ``signoff sim signoff/boglet.toml
load_step`` at every corner, on the schematic. Each attempt below was run at
all four corners. U is the worst undershoot, O the overshoot range and S the
worst settling time, with the corner of the worst case.

1. Results of each attempt
--------------------------

The following table lists the attempts in order.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Capacitive droop detector (6 pF, common-gate nfet) 1:1 into the tail,
       capacitive rise detector 1:1 into the tail, offset comparator with
       a vout sink and a tail boost
     - U 412 mV (ss_hot), O 190 to 220 mV, S 15.7 us (ss_cold)
   * - 2
     - Current gains of 16 and 8 after the detectors
     - U 258 mV at tt; dropped for its loss of margin (see the note on
       the boost gain)
   * - 3
     - Droop current above a dead zone of twice the idle mirrored with a
       gain of 20 onto the pass gate
     - U 140 to 182 mV, S 14 to 17 us: the vout sink and the pull-down
       rang against each other
   * - 4
     - While the comparator is high, the gate is tied to a 1/594 replica
       diode instead of the tail boost
     - clamp too weak, S 8 to 13 us
   * - 5
     - Clamp replica 1/60, a 50 nA reset on the pull-down mirror
     - U 142 to 177 mV, S 3.5 to 6.9 us (ss_hot); light-load error 1.7 %
       at ff_hot, 1.95 V
   * - 6
     - Comparator hysteresis
     - S 3.5 to 9.7 us, the sink pulled vout below nominal
   * - 7
     - Clamp replica 1/30 at 0.33 uA and a hold on the pull-down disable
     - S 1.85, 2.16 and 1.71 us at tt, ss_cold and ss_hot, but at ff_hot
       the inverter of the comparator output conducted at idle, the gate
       stayed clamped, vout sat at 1.548 V and U reached 444 mV
   * - 8
     - Attempt 5 with a dead zone of four times the idle and a pull-down
       gain of 32 (the current design)
     - U 165 to 184 mV (ss_hot), O 121 to 194 mV, S 4.2 to 7.4 us
       (ss_cold); phase margin at least 62.6 degrees, quiescent 7.3 uA

2. Cause of the remaining miss
------------------------------

The rise edge settles within 0.9 us at every corner. After the release
edge the comparator's sink stops about 25 mV of fb above vref, and the
light-load amplifier, with about 0.2 uA of tail, corrects the remaining
40 mV of output over several microseconds. Attempt 7 shows that a strong
gate clamp held until the output is back meets the row at three corners.
Its comparator-output inverter must be driven from a node that swings to
vss, so that it stays off at idle at ff_hot.

3. Attempts not taken into the design
-------------------------------------

A further series started from attempt 8 and aimed at the release edge.
The comparator was turned into a rail-to-rail stage with two inverters, a
timer held the gate clamp on after the sink released, and a second timer
added 1.25 uA to the amplifier tail for about 1 us. The best of these
settled in 1.62, 3.69, 2.01 and 3.00 us at tt, ss_cold, ss_hot and ff_hot,
so the row still missed at ss_cold.

It was not adopted, for three reasons. Its undershoot at ss_hot rose to
197.5 mV against 200 mV, because a stronger reset of the pull-down mirror
was needed to stop an idle oscillation at ff_hot. The output at ff_hot and
10 uA idled at 1.486 V (0.92 %). An intermediate version had a second
stable operating point at ff_hot, 10 uA and 1.95 V, with vout at 1.569 V,
the comparator half on and the clamp held. That point was moved away by
sizing, but the clamp timer follows the level of the comparator output
and not its edge, so the hazard remains in that structure.

The clamp replica is one pass device of 312 um as a diode. Its source-drain
voltage equals its source-gate voltage, while the pass device sees
vin minus vout, and the resulting gate error of 15 to 18 mV changes sign
across the corners. A replica with a matched drain voltage, and a one-shot
clamp timer, are the next steps.
