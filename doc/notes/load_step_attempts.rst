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

2. Cause of the miss of attempts 1 to 8
---------------------------------------

The rise edge settled within 0.9 us at every corner. After the release
edge the comparator's sink stopped about 25 mV of fb above vref, and the
light-load amplifier, with about 0.2 uA of tail, corrected the remaining
40 mV of output over several microseconds. Attempt 7 showed that a strong
gate clamp held until the output is back meets the row at three corners,
but any clamp sets the gate at a fixed level, which is wrong for every load
but one. The release path was therefore replaced (section 4).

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

4. The decaying release bleeder
-------------------------------

The comparator, sink and clamp were replaced by a bleeder at vout that a
rise of vout fires, that starts at a few hundred uA to about 2 mA and that
decays over a few us. While it runs the pass carries its current, the gate
sensor raises the tail with it, and the loop places the gate for the load
that remains. The boost lost its fb and vref ports. A reviewer who had no
part in the change worked it through on the first netlist (attempt 9); the
review's cases are in the design review, section 3.

**Tracking estimate.** As the bleeder decays with time constant tau, the
loop must move the gate at the rate of the bleeder, and the output error
that drives it is about (dI/dt) / (gm_pass x 2 pi ft). With dI/dt = I/tau
and gm_pass = I/(n Vt) in weak inversion, the error is n Vt / (2 pi ft
tau), the same at every current, and largest where ft is lowest, which is
as the bleeder runs out near the light load. With n Vt near 35 mV and ft
of 66 kHz at 10 uA and ff_hot, a tau of 1 us gives about 85 mV, and the
decay times that the boost bench measures at the crossings, 2.8 to 4.3 us,
give 20 to 30 mV, still above the 15 mV band. The estimate overstates the
error, because the pass carries the bleeder's current as well as the load
until the very end, so ft is higher than its light-load value, and the
hold node's 1/t decay through the diode xn41 is slowest where the loop is
slowest. The runs give a dip of 5.0 to 6.9 mV after the 1 mA to 10 uA
release (``load_mid`` at each corner). The estimate points the same way
as the hold capacitor change below: a longer decay, not a faster one.

The following table lists the attempts on the new structure. The final design was run
at all four corners with ``signoff sim signoff/boglet.toml load_step``,
``load_mid`` and ``startup`` on the schematic, and at ff_hot and ss_hot
with 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 9
     - First netlist of the bleeder: rise detector (6 pF into an 8 nA
       diode) times 8 less a 0.3 uA dead zone charges a hold node; the
       hold diode drives a 1200x bleeder at vout and a 24x share into the
       tail; droop side as in attempt 8 with a gain of 32
     - reviewed before completion: start-up peak 1.66 V at ss_hot; the
       1 mA to 10 uA release missed 3 us at ss_hot because the bleeder's
       own fall of vout fired the droop side; a dip of 22 to 27 mV after
       the 10 mA to 10 uA release; 6 of 30 samples at ff_hot above 3 us;
       undershoot up to 207 mV in the ss_hot mismatch run
   * - 10
     - The changes made one at a time after the review: a charge
       ceiling (xp43, 12 reference branches) on the hold node; an inhibit
       (xn61) that opens the droop side's dead zone while the bleeder
       runs; 0.8 pF from vout to the hold node; a hold capacitor of 1.5 pF
       for a slower decay; the droop mirror on lvt pfets 1 um long, since
       the regular-threshold pfets 0.5 um long leaked into the pull node at
       idle at ff_hot; a pull-down gain of 48 (xn16 from 8 to 12 um); a
       pull reset of 100 nA
     - the current design: U 145.9 to 171.9 mV (ss_hot), O up to
       279.9 mV (ff_hot), S 1.46 to 1.75 us (ss_hot); mismatch, 30
       samples: S 1.41 to 1.65 us at ff_hot, 1.64 to 1.92 us at ss_hot, U
       up to 186.6 mV at ss_hot; start-up peak 1.602 V at ss_hot

The changes of attempt 10 were not recorded as separate runs of every
bench, so only the final figures are given.

Settling is met at every corner with at least 36 % margin. Undershoot
keeps 14 % margin at the corners but only 6.7 % in the worst of the 30
samples at ss_hot, short of the 10 % aim. The reference starting late on a
fast ramp after the injector change is a separate failure, in the note on
the fast-ramp start-up.

