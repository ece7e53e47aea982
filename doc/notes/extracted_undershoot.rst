Undershoot lost on the extracted core
=====================================

**Seen.** The first run of the whole regulator on the extracted core gave
222.7 mV of undershoot at ss_hot, against 175.2 mV on the schematic of the
same revision, so the undershoot row failed (``signoff sim
signoff/boglet.toml load_step --corner ss_hot``, with and without
``-D core_layout=``). The mismatch row reached 229 mV.

**Cause.** Removing the extracted capacitors net by net from the deck
located the loss on the droop side of the boost. Without the wiring on
x_droop (32 fF) the undershoot fell back to 177 mV, and without that on
x_pull (40 fF) to 205 mV. Both nodes carry little current until the
detector's current passes its dead zone, so their rise is charge-limited,
and the first layout ran their rails across every island and out to a
spine track 30 um away, sorted by name.

**Fix.** The following steps were taken in turn, each measured at ss_hot
on the extracted core with ``signoff sim signoff/boglet.toml load_step
--corner ss_hot``, with ``--samples 30`` for the mismatch column (the last
row is the closing run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Undershoot
     - Mismatch, worst of 30
   * - first layout
     - 222.7 mV
     - 229.2 mV
   * - boost islands next to the capacitors, droop mirror nearest the spine
     - 212.8 mV
     -
   * - spine ordered with the boost's nodes nearest the islands, vss and
       vin between the two most sensitive
     - 200.2 mV
     -
   * - detector and pull-down devices first in their island
     - 191.4 mV
     - 202.9 mV
   * - pull-down gain raised from 4 and 12 to 6 and 17 (xp12 12/1, xn15
       and xn17 0.7/0.5)
     - 183.5 mV
     - 194.2 mV
   * - reference lines moved to the end of the spine (see the note on the
       reference's own start)
     - 185.2 mV
     - 195.6 mV
   * - boost pfet island turned over to share its rails with the droop
       island, with vss and vin rails beside x_droop
     - 186.0 mV
     - 197.0 mV
   * - pull-down diodes xn15 and xn17 at 0.5/0.5, a gain of 24 onto the
       gate
     - 179.0 mV
     - 196.4 mV
   * - dead-zone devices xn2, xn9 and xn60's units at 2/4 instead of 1/2,
       for a quarter of their mismatch
     - 182.4 mV
     - 190.4 mV
   * - pull-down gain back to 68 (xp12 8/1, xn15 and xn17 0.7/0.5), since
       the gain of 144 drove the output to 1.90 V after the droop at
       ff_hot
     - 188.5 mV
     - 197.3 mV
   * - droop mirror xp11 and xp12 at L = 0.7 um (1.4/0.7 and 5.6/0.7),
       half the gate capacitance on x_droop
     - 170.9 mV
     - 182.2 mV
   * - inhibit xn61 at 20/1, since the faster mirror fired the droop side
       on the release to 10 uA at ff_hot (mid_settling 3.22 us)
     - 177.2 mV
     - 190.0 mV

A smaller dead zone (xp10 at 0.8/1) gave 175.3 mV and 191.9 mV, but the
droop side then fired on the release to 10 uA at ff_hot and mid_settling
reached 3.27 us, so it was not kept. A larger and better matched dead-zone
mirror (xp60 2/2, xp10 1.6/2) slowed dzd and gave 184.2 mV and 196.5 mV.
Turning the pfet island over shortened x_droop to 12 fF but left its
2 fF to x_pull, which xp12 multiplies as a Miller capacitance: removing
that one capacitor from the deck gave 9.6 mV back, more than all the rest
of x_droop's wiring. Most of it lies along xp12's own drain stripe, beside
its gate, so a narrower, shorter xp12 cuts it with the gate capacitance.
Raising the pull-down gain traded undershoot for overshoot at ff_hot (the
output peaked at 1.90 V after the droop with a gain of 144, against
1.74 V now), and a mirror at L = 0.5 um leaked into pull at idle at ff_hot
and held the output at 1.57 V. The design keeps the last row of the table
(the closing run), with 11 % of margin on undershoot and 5.0 % on the
mismatch row.

These margins were read with the step capped at 20 ns. At converged steps
the same circuit read 193.65 mV at ss_hot and 209.1 mV in the worst
mismatch sample (ss_hot sample 7), so the mismatch row failed
(``signoff run signoff/boglet.toml --only spec`` on 7ea85f7, core
extracted). The note on the undershoot at converged steps takes it from
there.
