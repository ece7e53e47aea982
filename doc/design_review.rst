Design review
=============

The plan was reviewed before the first circuit by reviewers who saw only
the requirements and the plan, and once more after it was written. The
first landing was then read as a designer would, with the load-step bench
rerun and its inner nodes saved, and the boost that replaced its release
path was reviewed before it was built. After the core was drawn, the drawn
core and then the landed release 355cc47 were reviewed again. Each finding
is a concrete failing case. The tables give the case, its severity, what
was done, and the bench or run that now covers it. Figures name their run.
``signoff sim`` stands for ``signoff sim signoff/boglet.toml``, with the
schematic core in sections 1 to 5 and the extracted core from section 6 on.

Sections 1 to 5 were written before the core was drawn. A figure there that
names no run comes from the runs of the review that its section records.
Every figure of the regulator's transient benches in sections 1 to 7 was
read with the former step caps, 20 ns on the load edges, which read the
undershoot low (N1). Where the converged benches or a later circuit changed
a figure, the current one follows it, from the sign-off run on 79098ca
(``signoff run signoff/boglet.toml --only spec`` on the circuits, benches
and measurements of revision 79098ca, with the core extracted).

1. Review of the plan
---------------------

Rows 1 to 10 come from the first review of the plan and row 11 from the
second. Their cover is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vref on the diode side of the amplifier and fb on the output
       side, the inverting pass device closes a positive loop. The output
       latches at a rail, and an AC bench can still report margins from
       the balanced but unstable point.
     - serious
     - fb drives the diode side (inp) and vref the output side (inn). The
       stability bench breaks the loop at inp.
     - regulation bench prints ``ref_gain`` for a 10 mV step of vref;
       stability bench refuses a loop gain whose low-frequency phase is
       not near 0 degrees; startup rows
   * - 2
     - Without a cascode the gate-sensor replica sits about 1.1 V deeper
       in drain voltage than the pass device, so DIBL makes it read many
       times high in weak inversion. At ff_hot and 10 uA the tail grows
       tenfold and the margin falls near 35 degrees.
     - serious
     - A pfet cascode under the replica holds its drain near vout, biased
       one Vsg below vout.
     - phase_margin at ff_hot, 10 uA and 100 uA, and the planted fault
       ``no_cascode``, caught by the row ``sensor_ratio``. On revision
       644e769, before that row existed, no row caught it. With the
       cascode left out the light-load margin at ff_hot was 65.6 degrees
       against 68.8 intact, so the estimate's mechanism does not show in
       these models. From 1 mA up the opened loop's phase at 10 Hz was
       near -180 degrees: the saturated replica closes an inner positive
       loop (a larger tail raises the mirror's Vsg, which pulls the gate
       down and the replica current up) with gain above 1, so the opened
       loop has a right-half-plane pole near 300 Hz at tt, 1 mA. The
       closed loop stayed stable and every transient row passed, and
       phase_margin gave no value there (``signoff run
       signoff/boglet.toml --only spec`` on commit 644e769 and on a copy
       of it with the patch applied, and ``signoff sim stability --corner
       tt`` on that copy). The row ``sensor_ratio`` now holds the pass
       current over the sensed tail within 20 % of 600. Without the
       cascode the ratio is 378 to 398 at the four corners (``signoff sim
       sensor`` on a patched copy with the schematic core, in the note on
       the sensor that kept its phase margin without its cascode), against
       566 to 589 intact (the sign-off run on 79098ca), and the sign-off
       has caught the fault by that row since 355cc47
   * - 3
     - A 10 uA to 10 mA step in 1 us: the light-load tail slews the gate
       far too slowly, so only the Miller coupling acts in the first few
       hundred ns and the undershoot passes 200 mV.
     - serious
     - boglet_boost: a capacitively coupled common-gate detector takes
       Cb dv/dt of a droop, and the part above a dead zone is mirrored with
       a gain of 48 onto the pass gate. Nothing flowed at idle in this
       first form. The gain and the detector's idle current were changed
       later (E1, N1).
     - undershoot at every corner and load_step_mismatch_undershoot at
       ff_hot and ss_hot, met (172 mV at ss_hot, 187 mV in the worst of
       30 samples at ss_hot). In the sign-off run on 79098ca, 160.8 mV at
       ss_hot and 172.4 mV in the worst of 60 samples, ss_hot sample 27
   * - 4
     - On the release edge the pass cannot sink, the tail has collapsed,
       and load plus divider discharge the output cap too slowly to settle
       in 3 us. A static bleeder large enough breaks the quiescent row.
     - serious
     - A rise of vout fires a bleeder at vout that starts at a few hundred
       uA and decays over a few us, and the loop places the gate while it
       decays (section 3).
     - settling at every corner, with ``overshoot_mv`` printed, met
       (1.46 to 1.75 us); load_step_mismatch_settling, met (1.92 us in the
       worst of 30 samples at ss_hot). In the sign-off run on 79098ca,
       1.69 to 2.11 us, and 2.60 us in the worst of 60 samples, ss_hot
       sample 25
   * - 5
     - A standard-threshold pfet mirror needs 1.15 to 1.3 V at ss_cold,
       leaving the input pair no headroom near dropout, so the loop closes
       late and loses gain where the error and supply rejection are judged.
     - serious
     - Every mirror and the reference use pfet_01v8_lvt with L of at least
       0.35 um.
     - error_mismatch at ss_cold; startup at ss_cold; dropout at ss_cold;
       the amplifier bench at the slow and cold crossing, at 1.75 V and
       at 1.685 V, the input at the dropout limit: 35.8 dB of gain and
       -1.90 mV of offset at the light-load tail, against 36.0 dB and
       -1.80 mV at 1.75 V (``signoff sim bench/crossings.toml amplifier
       --corner slow_cold --at vdd=1.685``; the bench cannot run at
       vin = 1.5 V, where vin equals its drain)
   * - 6
     - Supply rejection at 50 kHz neglected that Cc ties the gate to vout.
       A Cc of 8 pF gives 23 to 25 dB at ss_hot.
     - serious
     - Cc is 4.5 pF and the 10 mA tail is about 17 uA from the sensor.
     - psr_50k at every corner
   * - 7
     - The output-error budget left out the mirror, which counts in full in
       weak inversion, and the systematic offset of a low-gain amplifier.
     - minor
     - Mirror area 81 um2 on lvt, pair 20 um2.
     - error_mismatch, 30 samples at ss_cold; the loop gain at DC is
       printed by the stability bench as ``dc_gain_db``. The amplifier
       bench gives 36 to 38 dB of open-loop gain at the light-load tail,
       short of the 46 dB aim, while the error rows are met (section 4)
   * - 8
     - Dropout binds at ss_cold, where the pass threshold is highest.
     - minor
     - ss_cold named as the binding corner; pass W of 2.5 mm.
     - dropout at every corner
   * - 9
     - A pass array written as a thousand unit devices multiplies the
       solver time and pushes the mismatch run past an hour.
     - minor
     - The pass is eight multi-finger devices.
     - CI wall time, given in the closing record of each run
   * - 10
     - A quiescent or regulation reading taken while vout still recovers
       from power-up or a load change reads wrong by up to 15 uA.
     - minor
     - A reading counts only when the slope of vout is below 1 mV/us and
       vout lies within 0.5 % over the last 2 us; otherwise no figure is
       printed.
     - quiescent and regulation benches; unit tests of the settling
       detector in ``tests/test_settle.py``
   * - 11
     - The only start-up bench ramps vin in 10 us, whose displacement
       current through the reference's parasitic capacitance can start the
       reference by itself, so a broken start-up circuit could pass. A
       buck soft-start of 10 ms gives a thousand times less.
     - serious
     - A second start-up bench ramps vin over 10 ms from a discharged
       state (all nodes at 0 V) and requires the reference voltage and
       vout to reach their normal values.
     - the project rows ``startup_slow_ref`` and ``startup_slow_error`` at
       ss_cold and ff_hot, ``startup_ref``, and the planted fault
       ``no_injector``. With the injector left out of the schematic core
       the reference stayed off at ss_cold (0.001 mV against 46.8 mV) and
       leakage started it at ff_hot (63.8 mV) (``signoff sim startup_slow``
       on a patched copy), so the injector, not leakage, starts it at
       ss_cold, and ``startup_slow_ref`` caught the fault. On the extracted
       core the wiring starts the reference during the 10 ms ramp, and the
       fault is caught by ``startup_ref`` at ss_cold instead (E2).

2. Review of the first landing
------------------------------

The first landing's load-step bench was rerun with the gate, tail and boost
nodes saved and a probe in series with the pass array. Its findings and
their cover are listed in the following table. The first landing's figures
come from its own CI run, the new ones from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The release clamp's 70 nA replica cannot hold the gate. At tt the
       sink lets go at vout 1.511 V while the pass still carries 35 uA
       against 15 uA, vout climbs back to 1.540 V, and settling takes 4.2
       to 7.4 us over the corners.
     - serious
     - The clamp and the comparator are gone. A decaying bleeder at vout
       carries the excess while the loop itself moves the gate (section 3).
     - settling at every corner, met at 1.46 to 1.75 us
       (``signoff sim load_step`` at each corner); now 1.69 to 2.11 us
       (the sign-off run on 79098ca)
   * - L2
     - The comparator trips at 39 to 42 mV of vout, 2.7 times the 1 %
       band, and leaves the rest to a light-load loop with a time constant
       near 2.4 us.
     - serious
     - No comparator. The rise itself charges the hold node through Cr
       and a direct 0.8 pF coupling, so the bleeder follows the first
       millivolts of the rise.
     - settling at every corner; ``mid_settling`` for the 1 mA to 10 uA
       release, met at 1.79 to 2.14 us (``signoff sim load_mid`` at each
       corner); now 2.21 to 2.68 us (the sign-off run on 79098ca)
   * - L3
     - The clamp's inverter idles 36 mV from its trip at ff_hot on a
       0.42 um2 device, and no mismatch run covers the boost.
     - serious
     - The inverter is gone. Every comparison left in the boost is a
       current ratio with a dead zone of at least four times its idle.
     - ``idle_quiescent`` and ``idle_error``, 30 samples at ff_hot and
       1.95 V: 9.11 to 9.76 uA and 0.02 to 0.67 %;
       ``load_step_mismatch_settling``, 30 samples at ff_hot: 1.41 to
       1.65 us (``signoff sim quiescent`` and ``load_step`` with
       ``--samples 30``). Now 11.10 to 12.39 uA, 0.004 to 0.61 % and 1.59
       to 2.29 us (the sign-off run on 79098ca)
   * - L4
     - A release from 10 mA to 1 mA at ff, 85 C and 1.75 V starts a 2 us
       limit cycle between the sink and clamp and the droop pull-down, with
       six dips of about 100 mV.
     - serious
     - The bleeder's own fall of vout opens the droop side's dead zone
       through the inhibit device xn61, so the droop side cannot answer
       it.
     - ``mid_dip``: no dip below the settled value after the 10 mA to
       1 mA release at any corner, and 5.0 to 6.9 mV after the 1 mA to 10 uA
       release, against 15 mV (``signoff sim load_mid`` at each corner).
       At ff_hot with 1.75 V, the finding's own case, the dip is 0 mV
       after the 10 mA to 1 mA release and 5.06 mV after the 1 mA to
       10 uA release, and the last release settles in 2.21 us
       (``signoff sim load_mid --corner ff_hot --at vdd=1.75``). That
       reading took the static step of load regulation for a dip (N7).
       Read after the overshoot's peak, ``mid_dip`` is now 0 mV after both
       releases at every corner (the sign-off run on 79098ca)
   * - L5
     - On the rising edge at ff_hot the droop pull-down fires twice, and
       vout falls to 1.31 V at 60.09 us and again at 60.28 us.
     - serious
     - The vout sink that pulled the overshoot back down is gone. The
       bleeder that now takes the overshoot disables the droop side
       through xn61 while it runs, so the droop side answers the edge
       once.
     - undershoot and ``load_step_mismatch_undershoot``. At ff_hot vout
       then left 1.45 V once, from 60.05 to 60.10 us, with its minimum
       of 1.346 V (``signoff sim load_step --corner ff_hot``); the boost
       bench counts one pulse for each step of vout at every crossing
       (section 4). In the ff_hot record of the sign-off run on 79098ca,
       vout leaves 1.45 V once, from 60.04 to 60.09 us, with its minimum
       of 1.347 V
   * - L6
     - The sensor's cascode is biased from 0.2 uA and carries up to 17 uA,
       so at ss_hot, 10 mA and vin 1.745 V the replica's drain sits at
       1.646 V against vout 1.495 V and the full-load tail reads low.
     - moderate
     - The cascode's bias diode carries 0.2 uA plus half the sensed
       current, so it runs at the cascode's density at every load. The
       replica's drain is now 1.491 V against vout 1.497 V at the same
       point.
     - the bias bench's tail against pass current at each crossing
       (section 4); psr_50k at ss_hot, 33.75 dB against 28.95 dB before,
       and 33.62 dB in the sign-off run on 79098ca

3. Review of the decaying release bleeder
-----------------------------------------

The boost was redesigned so that a rise of vout fires a bleeder at vout
that starts at a few hundred uA and decays over a few us. While it runs,
the pass carries its current, the gate sensor raises the tail, and the loop
places the gate for the load that remains. A reviewer who had no part in
the change worked it through on a first netlist before it was completed.
The cases that failed and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up at ss_hot: the rise of vout during power-up charges the
       hold node fully, the bleeder's share of the tail stays high, and
       vout peaks at 1.66 V against 1.65 V.
     - serious
     - A charge ceiling (xp43, 12 reference branches) limits what can flow
       into the hold node.
     - startup_peak at every corner: 1.602 V at ss_hot
       (``signoff sim startup --corner ss_hot``), and 1.600 V in the
       sign-off run on 79098ca
   * - R2
     - A release from 1 mA to 10 uA at ss_hot: the fall of vout that the
       bleeder itself makes fires the droop side, which pulls the gate
       down again, and settling misses 3 us.
     - serious
     - The hold node disables the droop side through xn61 while the
       bleeder runs, and 0.8 pF from vout to the hold node fires the
       bleeder on the first millivolts of the rise.
     - ``mid_settling``: 2.14 us at ss_hot (``signoff sim load_mid
       --corner ss_hot``), and 2.68 us in the sign-off run on 79098ca
   * - R3
     - After a release from 10 mA to 10 uA the output dips 22 to 27 mV
       below its final value while the bleeder decays faster than the
       gate can follow.
     - moderate
     - A 1.5 pF hold capacitor slows the decay to what the loop can
       track.
     - settling at every corner on the 1 % band; ``mid_dip``, 5.0 to
       6.9 mV, read then from the edge's start (N7), and 0 mV at every
       corner in the sign-off run on 79098ca
   * - R4
     - Load step at ff_hot with mismatch: 6 of 30 samples settle later
       than 3 us, because the bleeder's tail share and the trigger's dead
       zone vary most there.
     - serious
     - The changes for R1 to R3 together. No change was aimed at this case
       alone.
     - ``load_step_mismatch_settling`` at ff_hot: 1.41 to 1.65 us over 30
       samples, and 1.59 to 2.29 us in the sign-off run on 79098ca
   * - R5
     - Load step at ss_hot with mismatch: undershoot up to 207 mV.
     - moderate
     - Pull-down gain raised from 32 to 48, with the droop mirror on lvt
       devices 1 um long for lower offset.
     - ``load_step_mismatch_undershoot`` at ss_hot: 157.6 to 186.6 mV over
       30 samples, a margin of 6.7 %, short of the 10 % aim. Now 150.2 to
       172.4 mV, a margin of 13.8 % (the sign-off run on 79098ca)
   * - R6
     - On the landed release, hold reaches 0 V after 1 ms of idle, and a
       release from 10 mA settles in 3.54 us at ss_cold.
     - serious
     - A 0.8 to 3 nA keep-alive.
     - settling from idle (``make signoff`` on 713b8ee)

The reviewer also ran cases that did not fail: 50 kHz ripple on vin at
10 uA, where no helper fired; the tail share of the bleeder at about 1/60,
with the phase margin at least 52.6 degrees for a bleeder current up to
0.88 mA; idle at ff_hot with mismatch; the release from 10 mA to 1 mA; and
the slow start-up. Of these, the idle and intermediate-load cases and the
slow start-up are held by rows. The ripple case and the margin under a
running bleeder were run by the review only, and no row holds them.

4. Crossings
------------

Each block's testbench was run at the four crossings of the ranges (slow
and cold, fast and hot at 1.75 V, and slow or fast transistors against
low or high passives). The figures, the crossings' definitions and the
command are given in Block benches at the crossings. Every block worked at
every crossing. The cases that the runs raised are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - C1
     - The amplifier's open-loop gain is 35.8 to 38.1 dB over the crossings
       and at 1.685 V, short of the 46 dB that the architecture aims for at
       the light-load tail.
     - minor
     - Left as it is. The systematic offset that it leaves is at most
       3.16 mV at fb, and the output error rows are met.
     - error_mismatch at ss_cold; function at every corner
   * - C2
     - At the fast crossings leakage starts the reference as early as the
       injector does, and at the slow crossings leakage starts it 110 us
       after vin settles.
     - minor
     - None needed. At the slow crossings the injector starts the
       reference during the ramp, at 1.35 V.
     - the planted fault ``no_injector``, caught by startup_slow_ref at
       ss_cold on the schematic core and by startup_ref at ss_cold on the
       extracted core (E2)
   * - C3
     - The bleeder's peak spreads from 306 uA (fast and hot at 1.75 V) to
       2040 uA (slow and cold), a factor of seven.
     - minor
     - None needed. The loop places the gate while the bleeder decays at
       either end of the spread.
     - settling and mid_dip at every corner, and
       load_step_mismatch_settling at ff_hot and ss_hot

5. Review of the change's code
------------------------------

Before the issue closed, its netlists, benches and measurements were read
once more against the first landing: the boost, bias, start-up and core
netlists device by device (sizes, bulk ties and the node each terminal
sees), the source impedances and edges of the new benches, and the sign
and edges of each new measurement. The cases found are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - K1
     - The intermediate-load measurement judged three of the bench's four
       edges and skipped the first, 10 uA to 1 mA, although its row is
       stated for every edge through 1 mA. That edge gives the largest
       undershoot of the four: 83.9 to 103.3 mV, against 45.5 to 63.9 mV
       on the 1 mA to 10 mA rise, read from the load_mid run folders of
       ``signoff run signoff/boglet.toml --only spec`` on revision beb3e8c.
     - moderate
     - Every edge is now judged to the end of the plateau that it
       reaches, with undershoot on both rises and a dip on both releases.
       ``mid_undershoot`` rises to 103.3 mV at ss_hot and stays met;
       ``mid_settling`` is unchanged, as the first edge settles in 0.99
       to 1.11 us. In the sign-off run on 79098ca the first edge gives
       86.1 to 95.4 mV and settles in 1.19 to 1.35 us.
     - ``mid_undershoot`` and ``mid_settling`` at every corner; the
       measurement's tests give a known answer for the first edge and
       both orders of the deeper trough
   * - K2
     - The bias block's measurement wrote its own range-checked
       interpolation twice, beside the one that the measurement package
       already has.
     - minor
     - Both use the package's interpolation.
     - the bias block's tests, with the out-of-range cases


6. Layout of the core
---------------------

The core is drawn by ``layout/boglet_core.tcl``. The matching that it
draws, and what covers each choice, are listed in the following table.
Every row below is judged with the extracted core, where a matched device
drawn as units is simulated unit by unit, each with its own mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Group
     - As drawn
     - Covered by
   * - M1
     - Amplifier input pair xn1, xn2 (20/1 each)
     - 4 + 4 units of 5/1 in ABBA ABBA about one axis, a shorted dummy at
       each end, one substrate ring; both pair gates reach the top band
       on their own risers
     - LVS (units merge into the schematic's devices); error_mismatch;
       the planted layout fault pair_drains_swapped
   * - M2
     - Mirror xp1, xp2 (18/4.5 each)
     - 2 + 2 units of 9/4.5 in ABBA, a shorted dummy at each end, one
       n-well with its ring
     - LVS; error_mismatch; idle_error
   * - M3
     - Reference pair xn1 (8/2) and xn2 (4 x 8/2), K = 4
     - units of 8/2 in BBABB about the diode, a shorted dummy at each end,
       in the same ring as the tail floor and sensor mirrors
     - LVS; startup_ref and startup_slow_ref (the reference's drop);
       quiescent
   * - M4
     - Sensor replica xp4 (4.2/0.18)
     - one finger with its gate vertical, as the generator draws the pass
       array's fingers, in the n-well of the reference mirror and beside
       its cascode xp5; the pass array itself is not drawn
     - phase_margin and psr_50k at every corner on the extracted core
   * - M5
     - Boost's dead zone, xn60 (3 x 2/4) against xn2 (2/4)
     - units in the order A B A A beside the detector, with no dummies at
       the ends; not a common centroid, so a gradient along the island
       shifts the dead zone, which no run covers
     - load_step_mismatch rows and idle rows at ff_hot
   * - M6
     - Boost's trigger xn40 (8 x 1/2) against the rise diode xn50
     - AAAA B AAAA, common centroid; the follower and diode pairs xn51,
       xn52 and xn50, xn53 side by side in the same island
     - load_step_mismatch rows, idle rows
   * - M7
     - MIM capacitors
     - units of 27 x 28 um in columns (Cb 4, Cr 4, Cc 3), the bottom plate
       on vout (Cc, Cb, Cr, the coupling into hold) or vss (the two hold
       capacitors), the top plate on the high-impedance node
     - LVS (top plate first); the load-step and stability rows
   * - M8
     - Ties
     - every island has its own substrate ring (vss) or n-well ring (vin),
       strapped in metal1 with contacts all along and tied to its rail at
       both ends; the only ground is vss, which every substrate ring taps
     - LVS (bulk terminals), Magic and KLayout DRC

The first runs on the extracted core found the following cases, which are
the subjects of two notes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - E1
     - Undershoot at ss_hot 222.7 mV on the extracted core against
       175.2 mV on the schematic, from 32 fF of wiring on x_droop and
       40 fF on x_pull.
     - serious
     - Boost islands next to the capacitors, the spine ordered with the
       boost's small-current nodes nearest the islands, the pfet island
       turned over to share the droop island's rails, the droop mirror
       shortened to L = 0.7 um with a pull-down gain of 68 instead of 48,
       the dead-zone devices made four times larger and the inhibit
       doubled; now 177 mV, and 190 mV with mismatch (closing run). At
       converged steps that circuit read 193.65 mV, and 209.1 mV with
       mismatch (the sign-off run on 7ea85f7), and after the boost was
       resized (N1) 160.8 mV and 172.4 mV (the sign-off run on 79098ca).
     - undershoot, load_step_mismatch_undershoot
   * - E2
     - The reference starts by itself on the 10 ms ramp at ss_cold once
       extracted, so startup_slow_ref no longer caught the missing
       injector; the first layout also coupled 17 fF from the gate's
       track into nbias.
     - moderate
     - Reference lines at the far end of the spine; startup_ref is read
       at the start-up time limit and the fault aimed at it.
     - startup_ref; the fault no_injector

7. Review of the drawn core
---------------------------

The drawn core was reviewed by a reviewer who had no part in it, reading
the script, the schematics and the extraction, rebuilding the layout and
rerunning the load step with the extracted core. Its findings and what was
done with each are listed in the following table. Figures of the actions
come from the closing run unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - D1
     - The droop path's wiring took most of the undershoot margin, 195.6 mV
       against 200 mV with mismatch; x_droop cost about 1.6 mV per fF and
       its 2.1 fF to x_pull acted as a Miller capacitance.
     - serious
     - The pfet island is turned over to share the droop island's rails,
       with supply rails beside x_droop; the droop mirror is shorter, the
       dead zone's devices larger and the inhibit stronger (the note on the
       undershoot lost on the extracted core); 190.0 mV with mismatch,
       and 172.4 mV at converged steps after N1 (the sign-off run on
       79098ca).
     - undershoot, load_step_mismatch_undershoot
   * - D2
     - Each guard ring was bare local interconnect tied at one corner, an
       estimated 1.2 to 3.1 kOhm from its far side.
     - moderate
     - Every ring is strapped in metal1 over contacts all along it and
       tied to its rail at both ends.
     - Magic and KLayout DRC, LVS; no latch-up or substrate-noise run
   * - D3
     - The replica xp4 is a 4.2 um finger while the pass array is netlisted
       with 7.8 um fingers; a 4.2 um finger carries 1.16 to 1.24 times the
       current per um in moderate inversion (the reviewer's run at tt,
       27 C), and it has no dummies.
     - moderate
     - Not changed. The 4.2 um width is one unit of 1/594 of the array,
       and the difference in current density is in every simulation (the
       sensor's tail against load at the crossings). Matching the replica
       to the array's fingers belongs to the top level, where the pass
       array is drawn; it is not drawn here.
     - phase_margin and the idle rows, on the models only
   * - D4
     - The ports were labels on 0.6 um tracks inside the cell, which no
       via4 could reach.
     - moderate
     - Each port's track steps up to a metal4 pin on the top edge, 2 um
       wide for vin and vss and 1 um for the others. No LEF is written,
       and antenna and density rules are not run on the core.
     - LVS (the ports as labelled)
   * - D5
     - The start-up's hold node runs 258 um to its capacitor at the far
       end of the capacitor row, with 69.5 fF of wiring.
     - minor
     - Not changed; the reference starts at every corner (startup_ref
       46.4 mV at ss_cold, the same in the sign-off run on 79098ca).
     - startup_ref
   * - D6
     - nbias runs beside tail in two bands (9.2 fF) and beside pbias on
       the spine (30.6 fF).
     - minor
     - Not changed; no run isolates its effect.
     - none
   * - D7
     - The boost's matched groups are not symmetric and have no end
       dummies, and the replica stack is split across its island.
     - minor
     - Not changed beyond the larger dead-zone units (M5).
     - load_step_mismatch and idle rows, random mismatch only
   * - D8
     - About 31 % of the cell's area holds almost no shapes, because the
       capacitor row spans the full width below narrow islands.
     - minor
     - Not changed; the specification sets no area.
     - none
   * - D9
     - Magic counts the metal4 over metal3 inside each MIM as wiring, about
       4 % on top of each MIM's own value.
     - minor
     - Stated with the results; the load step moves by 0.16 mV without it
       (the reviewer's run).
     - none

8. Review of the second landing
-------------------------------

The landed release 355cc47 was read once more as a designer would: its
netlists, the load-step waveforms with the gate, hold and pull-down nodes,
the drawn core in its GDS and extraction, the benches and measurements,
and the documents against the sign-off run. Findings N2 to N5 (supply
rejection at 50 kHz below 10 mA, the bleeder's current through single via
cuts and shared vss and vout tracks, the coupling between the bias lines
and between the pin lines, and a layout script grown into a generic placer
and router) are open and planned for later work, N2 with rejection rows
across the load range and N3 to N5 with a redrawn core. The other findings
and their cover are listed in the following table, with one case of the
load-edge measurements (N11) that the review did not raise and that was
fixed in the same work. Figures of 355cc47 at converged steps come from
the sign-off run on 7ea85f7 (``signoff run signoff/boglet.toml --only
spec`` on revision 7ea85f7, whose circuits are those of 355cc47, with the
core extracted), figures of the new circuit from the sign-off run on
79098ca, and figures of a failing case that names no run from the review's
reading of 355cc47.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The transient decks capped the step at 20 ns, and the droop's
       trough after the 10 mA edge, a V about 6 ns wide some 100 ns into
       the edge, fell between steps. At ss_hot the undershoot read
       177.2 mV with that cap (the former deck, in the note on the time
       step of the transient benches) and 193.65 mV at converged steps.
       The worst mismatch sample read 209.1 mV (ss_hot sample 7, five of
       60 samples above 200 mV), so load_step_mismatch_undershoot was not
       met (the sign-off run on 7ea85f7).
     - serious
     - Every transient deck holds the step under 1 ns through start-up,
       each load edge and the stretch of record that each figure reads,
       and each transient measurement refuses a record whose step exceeds
       1 ns there. The boost's droop detector idles at 0.5 uA instead of
       125 nA, so it fires earlier, and the pull-down's gain onto the gate
       is 4.3 instead of 17 (the note on the undershoot at converged
       steps).
     - the halving check at each bench's binding corner on the circuit of
       355cc47, where every figure moved by less than 2 mV or 1 % (the
       note on the time step of the transient benches); the step guard's
       tests in ``tests/test_step_cap.py``; undershoot, 160.8 mV at
       ss_hot, load_step_mismatch_undershoot, 172.4 mV at ss_hot sample 27
       (13.8 % of margin), and mid_undershoot, 95.4 mV at ss_hot (the
       sign-off run on 79098ca)
   * - N6
     - The stability bench read the phase margin at the first 0 dB
       crossing only. A loop with a resonance near 10 MHz that crosses
       0 dB again would read 90 degrees, although its gain margin is
       -9.5 dB, and no row judges ``gm_db``.
     - moderate
     - The phase margin is the least over every 0 dB crossing, and the
       gain margin the least over every crossing of -180 degrees.
     - ``tests/test_stability.py``:
       ``test_resonance_past_crossover_sets_both_margins`` (three
       crossings, the least margin -74.55 degrees at the third, and a gain
       margin of -9.485 dB),
       ``test_resonance_past_crossover_on_the_bench_sweep``,
       ``test_notch_before_crossover_least_margin_first`` and
       ``test_gain_margin_is_the_least_of_every_phase_crossing``;
       phase_margin at every corner, least 64.35 degrees at ss_cold,
       10 mA and 1.95 V (the sign-off run on 79098ca). ``gm_db`` is
       printed, least 18.8 dB at the same point in that run, and no row
       judges it.
   * - N7
     - ``load_mid`` read the dip from the edge's start, so after the 1 mA
       to 10 uA release it reported the static step of load regulation
       (6.79 mV at ss_hot with the former deck, in the note on the time
       step of the transient benches), although the output never fell
       below its final value.
     - moderate
     - The dip is read after the release's overshoot peak.
     - ``tests/test_load_mid.py``:
       ``test_no_dip_when_vout_rises_to_final_without_overshoot``,
       ``test_no_dip_when_vout_stays_above_final`` and
       ``test_dip_is_the_trough_below_final_after_the_overshoot``;
       mid_dip, 0 mV after both releases at every corner (the sign-off
       run on 79098ca)
   * - N8
     - On the rising edge the pull-down drove the pass to about 4.5 mA
       while the load was near 1 mA, and vout went from 1.32 V to 1.71 to
       1.74 V within 150 ns. At ff_hot the pull-down fired three more
       times, with 40 mV of ringing. Only the overshoot after the release
       was printed.
     - moderate
     - The lower gain of N1 holds the peak after the rising edge under
       the aim of 1.65 V. ``load_step`` prints the peak of vout after each
       edge (``rise_peak_v``, ``release_peak_v``), and ``load_mid`` prints
       one for each edge (``peak_<edge>_v``) and the highest
       (``peak_v``).
     - ``tests/test_load_step.py``: ``test_peaks_after_both_edges``,
       ``test_peaks_without_overshoot`` and
       ``test_ring_higher_than_the_release_overshoot``;
       ``tests/test_load_mid.py``: ``test_peak_v_is_the_highest_edge``
       and ``test_peak_ends_at_the_next_edge``. In the sign-off run on
       79098ca the peak after the rise is 1.563 to 1.589 V over the
       corners and at most 1.615 V with mismatch (ss_hot sample 28). At
       ff_hot vout peaks once at 1.585 V and dips once to 1.465 V, and no
       later swing passes 5 mV (read from that run's ff_hot record). The
       peak after the release is 1.701 to 1.787 V and at most 1.800 V
       with mismatch (ff_hot sample 25), above the aim. The specification
       sets no limit on either peak, and no row judges them.
   * - N9
     - This document said that ``no_cascode`` was not caught and stood in
       ``signoff/pending``, although the sign-off catches it by
       sensor_ratio, and that ``no_injector`` was caught by
       startup_slow_ref, where it is startup_ref. Several figures named no
       run and differed from the sign-off run that the review read
       (1.92 us of settling under mismatch against 2.51 us). The README
       had lost its block diagram and results table and gave ten minutes
       for a 3-minute check.
     - minor
     - Rows 2, 11 and C2 now name the row that catches each fault. Each
       figure here names its run or takes its section's, and each figure
       that the converged benches or the resized boost changed is
       followed by its value in the sign-off run on 79098ca.
     - this document, read against the sign-off run on 79098ca; the
       README, which now opens with the IP, its block diagram and its
       results table from the closing run (``bash .ci/run`` on a fresh
       clone of 79098ca), and gives that run's 27 minutes
   * - N10
     - ``.ci/run`` installed its Python packages with pip into the system
       Python, which stops at once where python3 is a distribution's
       externally managed one.
     - minor
     - ``.ci/run`` installs numpy, scipy and pytest into a virtual
       environment, ``build/venv``, and puts it first on PATH for make and
       the sign-off's post commands. A failed install stops CI.
     - ``.ci/run`` stops unless python3 is the environment's and imports
       the three packages. ``bash .ci/run`` on a fresh clone of 79098ca
       with an empty HOME passed (350 tests, both configurations SIGNOFF
       PASS). Its install steps and the tests were also run in a scratch
       clone with /usr/bin/python3, the distribution's externally managed
       Python, first on PATH, on the branch of the measurement changes
       (313 tests passed).
   * - N11
     - ``load_step`` and ``load_mid`` timed each load edge from its 1 %
       point, about 10 ns into the 1 us ramp, where vout had already
       fallen by a few mV, and took the reading before the edge there. On
       the ss_hot load-step record of 355cc47 with the 20 ns cap, the
       undershoot read 177.2 mV from the 1 % point and about 181.7 mV from
       the plateau.
     - moderate
     - Each edge is timed from the last sample of the plateau before it.
       The measurement still checks that the load leaves the plateau.
     - ``tests/test_load_step.py``:
       ``test_undershoot_overshoot_and_rise_slower`` and
       ``test_deck_stimulus_with_start_up_at_no_load`` (the full 100 mV of
       a droop that starts at the ramp's corner);
       ``tests/test_load_mid.py``: ``test_first_rise_known_figures`` and
       ``test_unsettled_before_first_edge``; undershoot and mid_undershoot
       in the sign-off run on 79098ca

9. Review of the current-buffer compensation
--------------------------------------------

Findings N2 and P1 were closed by a new compensation (the note on supply
rejection at light load). Its architecture was reviewed by one reviewer
who had no part in it, with the specification, the project rows and the
circuit as built and drawn on revision 6252471, on the extracted core. A
review begun on the plan before the circuit was drawn did not report, so
this one came after the build. It worked the four cases that the change
called for (the phase margin at 10 uA and ff_hot and at 10 mA and ss_cold,
the 10 uA to 10 mA step at ss_hot with mismatch at converged steps,
start-up at ss_hot, and 100 mVpp of 50 kHz ripple at 10 uA), and a few
more. Its runs are the ``signoff sim`` commands given with each row,
made on revision 6252471 with the core extracted. Figures of the circuit
as it now stands come from the sign-off run on f9902ca (``signoff run
signoff/boglet.toml``, core extracted, SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N2
     - Supply rejection at 50 kHz, 1.75 V and tt was 0.9 dB at 10 uA,
       6.0 dB at 100 uA and 19.6 dB at 1 mA (35.5 dB at 10 mA), because the
       Miller capacitor tied the gate to vout at the ripple frequency.
     - serious
     - Current-buffer compensation. Cc1 (3 pF) stays from the gate to
       vout, Cc2 (3 pF) reaches the gate from vout through a common-gate
       buffer, and Cff (6 pF) from vin through a second one, so the gate
       follows vin at the ripple frequency. The tail floor is 0.5 uA.
     - rows psr_50k_10u, psr_50k_100u and psr_50k_1m at every corner,
       least 20.2, 24.1 and 38.1 dB at ss_hot against 10, 16
       and 26 dB, and 45.7 dB at 10 mA (ss_cold); the same bench on
       cec3fc7, extracted, with its load set to each value, gave -0.1,
       4.2, 17.3 and 33.6 dB; the records of rejection from 10 Hz to 10 MHz at the
       four loads
   * - P1
     - With a gate that follows vin exactly, the pass's drain conductance
       bounds the rejection at 10 uA to 11.7 to 15.1 dB, and at 100 uA
       to 1.5 to 2.6 dB, so a Cc split between vout and vin cannot meet
       10 dB there.
     - serious
     - No split of Cc. Cff enters through its own buffer, and the loop's
       gain at 50 kHz (crossover 100 to 150 kHz at 10 uA) does the rest
       of the work. The pass is unchanged.
     - the same rows; at 10 uA the rejection is 20.2 to 25.7 dB over the
       corners, above the bound by the loop gain left at 50 kHz
   * - B1
     - Start-up at ss_hot, 0 to 1.75 V in 10 us at 10 mA: the output
       peaked at 1.6450 V against the limit of 1.65 V (1.6005 V on
       cec3fc7). While the input ramps the gate sits below the buffers'
       sources, and afterwards it has to lift buf and buf2 with Cc2 and
       Cff. A 30-sample mismatch run on the same revision, made after the
       review, reached 1.6606 V, with 8 samples above 1.65 V (``startup
       --corner ss_hot --samples 30 --at vdd=1.75``).
     - serious
     - The buffers idle at 0.15 uA plus a sixteenth of the sensed
       current instead of a quarter (the note on the start-up peak with
       the current buffers, four recorded attempts).
     - startup_peak, 1.617 V at ss_hot; the new row startup_mismatch_peak at
       ss_hot over 30 samples, 1.599 to 1.634 V (sample 6)
   * - B2
     - After the 10 uA to 10 mA edge the output peaked at 1.6463 V at
       ss_hot and at up to 1.6615 V over 16 mismatch samples, 8 of them
       above the aim of 1.65 V that N8 set (1.5893 V on cec3fc7)
       (``load_step --corner ss_hot --samples 16``).
     - moderate
     - None yet. The fix of B1 lowered this peak to 1.619 V at ss_hot on
       the schematic core, but on the extracted core it did not move. The
       cause on the extracted core was not analysed.
     - ``rise_peak_v`` of the load-step mismatch runs, 1.646 V at
       ss_hot and up to 1.665 V over mismatch (ss_hot sample 17), with 22
       of 60 samples above 1.65 V; listed in ``signoff/pending``. No
       row judges it.
   * - B3
     - The 10 uA to 10 mA step and back at ss_hot over 16 mismatch
       samples, at converged steps: undershoot at most 163.7 mV, settling
       at most 2.313 us, overshoot 208.0 to 219.8 mV. Halving the grid
       from 1.8 to 0.9 ns moved the undershoot by 0.07 mV
       (``load_step --corner ss_hot --at grid=0.9n``). No fault.
     - none
     - none
     - load_step_mismatch_undershoot and load_step_mismatch_settling,
       163.9 mV (ss_hot sample 21) and 2.37 us (ff_hot sample 22)
   * - B4
     - Phase margin on the stability bench: 55.7 deg at 10 uA and ff_hot
       (gain margin 24.2 dB), 74.3 deg at 10 mA and ss_cold (17.2 dB).
       Both curves cross 0 dB once, with no peaking and no doublet
       (``stability --corner ff_hot --at iload=10u --at vdd=1.75``, and
       ss_cold at 10 mA). No fault.
     - none
     - none
     - phase_margin at every corner and load, least 55.2 deg
       at ff_hot, 10 uA and 1.95 V
   * - B5
     - The stability bench breaks the loop at the divider's tap, so it
       sees the outer loop with the inner loops through Cc1 and Cc2
       closed, and cannot show an inner loop that is unstable on its own.
       A break in the gate wire is no clean break either, because the
       sensor and vcn sit on the core's side of it.
     - minor
     - None. No bench breaks the loop through Cc2 alone.
     - indirectly, the load-step and load-through-1 mA transients at
       every corner at converged steps, which settle without ringing
       (load_step and load_mid rows). Listed as not verified in the
       datasheet.
   * - B6
     - A 100 mVpp, 50 kHz sine on vin at 10 uA left 6.840 mVpp on vout at
       tt (23.30 dB, AC 23.80 dB) and 9.877 mVpp at ss_hot (20.11 dB, AC
       20.38 dB). vout's mean rose by at most 0.86 mV, buf2 swung 24 mVpp
       and buf 0.9 mVpp, so no buffer slews or cuts off. Halving the step
       cap changed nothing. No fault.
     - none
     - none
     - psr_50k_10u (the AC figure that the transient confirmed)
   * - B7
     - At start-up at ss_hot, vcn stays below 0.07 V until the reference
       runs and the buffers then come up with it, on both the 10 us and
       the 10 ms ramps. Neither holds the gate or the loop in a wrong
       state. No fault.
     - none
     - none
     - startup_ref, startup_slow_ref and startup_slow_error
   * - B8
     - At 10 mA and ss_cold, where the gate sits at 0.647 V, the loop
       buffer xn3 had 0.154 V across it, within about 50 mV of leaving
       saturation. The copies add no offset worth noting: vout differs
       from cec3fc7's by at most 1.9 mV at 100 uA to 10 mA.
     - minor
     - The smaller share of B1 lowers buf at 10 mA, so xn3 now has
       0.193 V across it (operating point at ss_cold, 10 mA, 1.75 V, on
       revision b874dbf with the core extracted).
     - phase_margin and psr at 10 mA and ss_cold

10. Review of the regulator drawn whole
---------------------------------------

The core was read on revision 355cc47 in its GDS, its extracted netlist
and a resistance extraction of vss made by hand, and the plan to draw
the regulator whole was read in the architecture's section on the next
release. The findings are N3 to N5 and P3. The core is now drawn by a
script of its own, the pass array, divider and capacitor are drawn as
leaves, and the macro places them. The figures after the fix come from
the core's resistance extraction on revision 5bcb82c (note "IR drops of
the core's supplies and gate"), Magic's capacitance extraction of the
core as merged, and the sign-off run named with each row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N3
     - The bleeder's peak of 2.04 mA at the slow and cold crossing passed
       single via3 cuts on vout and vss (0.48 mA each in the kit's
       limits), and shared the core's only 0.6 um vss and vout tracks:
       15.5 Ohm of vss from the bleeder to the pin lifted the ties of the
       reference by 20.5 mV and of the pair by 26.2 mV, and the MIM band's
       vout tap fell about 28 mV, a false droop for the detector.
     - serious
     - The bleeder has a level of its own with 3 um metal3 rails on vss
       and vout straight onto the pins, 28 via3 cuts each. The pull-down
       and the boost have rails of their own too. The reference, the
       amplifier and the MIM plates reach the pins over quiet trunks, and
       the lines meet only on the pins. Every path above 0.1 mA is sized
       to the kit's limits (datasheet, section 6.3).
     - Magic's resistance extraction of vin, vout, vss and the gate bus
       (``make ir-drop``): the ties of the reference and the amplifier
       move at most 1.10 mV on vss and 0.91 mV on vin, the MIM plates'
       vout 0.11 mV, and the bleeder alone moves the quiet ties 0.10 mV.
       The load-step rows with every leaf extracted (``make signoff`` on f618ca2): undershoot 156.2 mV at ss_hot (154.4 mV on the former core), 162.4 mV with mismatch (163.9 mV), 94.0 mV through 1 mA (92.2 mV), and 156.1 mV on the macro's flat extraction.
   * - N4
     - nbias and pbias ran 320 um side by side on the cell's edge
       (30.9 fF), and the reference started partly through that coupling.
       fb and vref ran 140 um beside vout and gate to pins on the top edge
       (vout to vref 13.3 fF, fb to gate 8.5 fF).
     - moderate
     - vss shields on both sides of nbias, pbias, fb and vref, the
       reference's lines inside the cell, and the fb and vref pins on the
       right edge next to the input pair. In the macro fb meets the
       divider's tap pin beside it, and vref rises 32 um to the top edge.
     - Magic's extraction of the core: nbias to pbias 37.1 fF on
       0868179's core, 15.4 fF now, vout to vref 17.9 fF to 0 fF, fb to
       gate 5.9 fF to 1.5 fF. The fault no_injector is still caught by startup_ref (0.03 mV at ss_cold against 20 mV), and the least phase margin is 54.4 deg and the least rejection 20.0 dB at 10 uA (``make signoff`` on f618ca2).
   * - N5
     - ``layout/boglet_core.tcl`` had grown into a generic placer and
       router (terminal requests, a band allocator and spine selection,
       about 385 of its 592 lines), which gave every net the same rail,
       track and single cut whatever it carried.
     - moderate
     - The script places each level of devices by name and routes each
       net by name with its own width and cuts (named trunks at given
       positions, rails listed per level). The matching is kept, and xn50
       now sits beside xn53. Devices, units, trunks and pins are
       tables. The script is 497 lines besides 67 that it shares with the
       other leaves (``layout/kit_device.tcl``), against 618 before and an
       aim of about 350; this is listed as pending (core_script_length).
       Its last shortening left the GDS and each fault's patched GDS
       identical to the previous ones by an XOR of every layer and label.
     - The core's DRC, LVS and rows (``signoff run
       signoff/boglet_core.toml`` and the whole regulator, ``make signoff``
       on f618ca2, SIGNOFF PASS)
   * - P3
     - Magic extracts each finger, and a drawn pass of 320 fingers makes
       every run about eight times slower, which takes CI past 30 minutes.
     - moderate
     - The regulator's rows simulate the pass as its extraction with its
       fingers merged into the schematic's eight devices, every extracted
       capacitor kept (``layout/merge_pass.py``). The pass array's own row
       and the macro's row simulate every finger. Windows of 1 ns where
       no figure is read were removed from the benches (note "Time step of
       the transient benches", section 5).
     - the merged and finger-by-finger netlists agree to 0.01 mV in
       undershoot at ss_hot and 0.44 mV in dropout at ss_cold (note "How
       the regulator simulates the drawn pass array"); CPU of each row in
       the datasheet's verification section; ``make signoff`` on f618ca2 took 18 minutes and 104 CPU-minutes on 8 cores, against 45.7 minutes and 320 CPU-minutes for CI on 0868179
