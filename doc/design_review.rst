Design review
=============

The plan was reviewed before the first circuit by reviewers who saw only
the requirements and the plan, and once more after it was written. Each
finding below was a concrete failing case worked through by hand. The table
gives the case, its severity, what was done, and the bench or run that now
covers it. Rows 1 to 10 come from the first review and row 11 from the
second.

1. Findings
-----------

The findings and their cover are listed in the following table.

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
     - phase_margin at ff_hot, 10 uA and 100 uA; the planted fault that
       removes the cascode is not built yet and is listed as pending
   * - 3
     - A 10 uA to 10 mA step in 1 us: the light-load tail slews the gate
       far too slowly, so only the Miller coupling acts in the first few
       hundred ns and the undershoot passes 200 mV.
     - serious
     - boglet_boost: a capacitively coupled common-gate detector takes
       Cb dv/dt of a droop, and the part above a dead zone is mirrored with
       a gain of 32 onto the pass gate. Nothing flows at idle.
     - undershoot at every corner, met (184 mV at ss_hot, schematic)
   * - 4
     - On the release edge the pass cannot sink, the tail has collapsed,
       and load plus divider discharge the output cap too slowly to settle
       in 3 us. A static bleeder large enough breaks the quiescent row.
     - serious
     - A rise detector adds to the tail, and an offset comparator on fb
       turns on a vout sink and clamps the gate to a pass replica while
       fb is high.
     - settling at every corner, with ``overshoot_mv`` printed; still
       unmet (7.4 us at ss_cold, schematic) and pending
   * - 5
     - A standard-threshold pfet mirror needs 1.15 to 1.3 V at ss_cold,
       leaving the input pair no headroom near dropout, so the loop closes
       late and loses gain where the error and supply rejection are judged.
     - serious
     - Every mirror and the reference use pfet_01v8_lvt with L of at least
       0.35 um.
     - error_mismatch at ss_cold; startup at ss_cold; dropout at ss_cold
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
       printed by the stability bench as ``dc_gain_db``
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
       ss_cold and ff_hot. A copy with the injector's drain moved to vin
       (run outside CI) started at the same input voltage at both corners,
       because in these models leakage alone takes the reference out of
       its zero-current state. No bench yet shows that the injector is
       needed, and that item stays on the pending list.
