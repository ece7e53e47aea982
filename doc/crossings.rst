Block benches at the crossings
==============================

Each block of the core has a short testbench in ``bench/blocks/``, run
once at the crossings of the specification's ranges, where a block's
devices and its passives or its supply pull against each other. The runs
are made by hand and never by CI:

.. code-block:: sh

   make crossings

The configuration is ``bench/crossings.toml``, kept outside ``signoff/``
so that CI does not run it. It holds no rows. Each run leaves its folder in
``build/crossings/BENCH/CORNER`` and its figures in ``build/crossings.log``.
Every figure below comes from one ``make crossings`` on revision a40ce6e
(25 December 2026, schematic, no mismatch), which ended with
``crossings: 0 of 20 runs failed``. Every block worked at every crossing,
so no new row was needed.

1. Crossings
------------

The four crossings are listed in the following table. Each passives
crossing differs from its transistor corner in the resistors and
capacitors alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - vin
     - Resistors and capacitors
   * - slow_cold
     - ss
     - -20 C
     - 1.75 V
     - high
   * - fast_hot_low
     - ff
     - 85 C
     - 1.75 V
     - low
   * - ss_passives_low
     - ss
     - -20 C
     - 1.75 V
     - low
   * - ff_passives_high
     - ff
     - 85 C
     - 1.95 V
     - high

Slow transistors with low resistors give the largest reference current
through the least headroom. Fast transistors with high resistors give the
smallest reference and floor against the largest leakage, so that crossing
is hot and at the top of the supply.

2. Error amplifier
------------------

The amplifier bench drives the pass array's gate with fb behind the
divider's 72 kOhm and vref behind 10 kOhm, with vout held at 1.5 V. The tail
is a fixed sink that stands for the bias cell's tail pin, set once for
15 uA of pass current (light) and once for 10 mA (full). Gain is the slope
of the gate against fb where the pass carries its target current, the
offset is fb minus vref at that point, and gm is read with the gate held.
The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, light (dB)
     - Offset, light (mV)
     - gm, light (uS)
     - Tail, light (uA)
     - Gain, full (dB)
     - Offset, full (mV)
     - gm, full (uS)
     - Tail, full (uA)
   * - slow_cold
     - 36.04
     - -1.80
     - 4.97
     - 0.303
     - 36.54
     - -2.95
     - 189.1
     - 17.00
   * - fast_hot_low
     - 35.75
     - -1.57
     - 3.91
     - 0.319
     - 37.51
     - -2.72
     - 157.6
     - 17.27
   * - ss_passives_low
     - 36.04
     - -1.80
     - 4.97
     - 0.303
     - 36.54
     - -2.95
     - 189.1
     - 17.00
   * - ff_passives_high
     - 36.05
     - -1.23
     - 3.91
     - 0.320
     - 38.10
     - -2.33
     - 157.2
     - 17.28

The passives do not reach this bench, because its tail is a fixed sink, so
the two slow crossings read the same. The open-loop gain of 36 to 38 dB is
short of the 46 dB that the architecture's block table aims for at the
light-load tail. The systematic offset that the lower gain leaves is what
the table gives, at most 2.95 mV at fb or about 0.33 % of vout, and the
output error rows are met with it (error_mismatch, 0.90 % in the worst of
30 samples at ss_cold against 2 %, in the sign-off run that closed the
issue on load transients and corners).

The same bench was run once more at the slow and cold crossing with vin at
1.685 V, the dropout point of the architecture's headroom budget, with
``signoff sim bench/crossings.toml amplifier --corner slow_cold --samples 0
--at vdd=1.685``. It gave 35.78 dB, -1.90 mV, 4.96 uS and 0.303 uA at the
light-load tail, and 35.89 dB, -3.16 mV, 189.3 uS and 17.0 uA at full load,
so the amplifier keeps its gain down to that supply.

3. Bias and gate sensor
-----------------------

The bias bench holds vout at 1.5 V and reads the beta-multiplier's branch
current over temperature, then sweeps the pass gate and reads the sensor's
tail against the current of a pass array on the same gate. The reference
is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - -20 C (uA)
     - 27 C (uA)
     - 85 C (uA)
     - Spread (%)
   * - slow_cold
     - 0.436
     - 0.478
     - 0.532
     - 20.0
   * - fast_hot_low
     - 0.590
     - 0.643
     - 0.712
     - 18.9
   * - ss_passives_low
     - 0.590
     - 0.645
     - 0.714
     - 19.3
   * - ff_passives_high
     - 0.456
     - 0.496
     - 0.548
     - 18.6

The reference is PTAT and set by a poly resistor, so the resistor corner
moves it by about a third and the transistor corner hardly at all. The
sensor's tail against pass current, the curve that keeps the loop's margin
from idle to full load, is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pass current
     - slow_cold (uA)
     - fast_hot_low (uA)
     - ss_passives_low (uA)
     - ff_passives_high (uA)
   * - 0 (floor)
     - 0.102
     - 0.203
     - 0.137
     - 0.158
   * - 10 uA
     - 0.124
     - 0.232
     - 0.160
     - 0.184
   * - 30 uA
     - 0.166
     - 0.278
     - 0.202
     - 0.228
   * - 100 uA
     - 0.306
     - 0.430
     - 0.343
     - 0.370
   * - 300 uA
     - 0.697
     - 0.842
     - 0.734
     - 0.758
   * - 1 mA
     - 2.02
     - 2.23
     - 2.06
     - 2.06
   * - 3 mA
     - 5.63
     - 5.96
     - 5.67
     - 5.62
   * - 10 mA
     - 17.41
     - 18.12
     - 17.45
     - 17.38

Above the floor the tail follows the pass current at a ratio of 495 to
525 at 1 mA and 558 to 581 at 10 mA, against the replica's 1/594. The floor
is read with the gate at vin, where the pass array itself still leaks up to
31 nA (ff_passives_high).

The curve at the four crossings was last drawn in ``doc/plots/sensor.png``
from the bias bench's run of section 6, ``make crossings BLOCKS="bias boost"``
on revision 2013988. Since revision 31f68d9 that file holds the datasheet's
curve instead, drawn by ``make plots`` from the sensor bench at the four
corners of the sign-off run that the datasheet names.

4. Boost
--------

The boost bench drives vout through 0.5 Ohm with a step of 150 mV down and
back, then 150 mV up and back, each with a 1 us edge. The pass gate is
loaded by the array's light-load gate capacitance and 10 kOhm to vin, and
the reference comes from the real bias cell. The results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pull-down peak (uA)
     - Pull-down pulses, droop
     - Pull-down pulses, return
     - Bleeder peak (uA)
     - Bleeder decay to 1/e (us)
     - Idle from vin (uA)
     - Idle at vout (nA)
   * - slow_cold
     - 51.4
     - 1
     - 1
     - 2040
     - 4.30
     - 1.04
     - 0.006
   * - fast_hot_low
     - 23.3
     - 1
     - 1
     - 306
     - 2.83
     - 1.57
     - 12.1
   * - ss_passives_low
     - 34.6
     - 1
     - 1
     - 1983
     - 3.03
     - 1.36
     - 0.006
   * - ff_passives_high
     - 37.2
     - 1
     - 1
     - 571
     - 3.90
     - 1.30
     - 12.1

The droop side fires exactly once on each falling edge of vout at every
crossing, and the bleeder fires on the rise and decays over 2.8 to 4.3 us.
The pull-down peak is limited by the bench's 10 kOhm gate load, which holds
the gate within about 0.5 V of vin, so it is smaller than in the whole
regulator. The bleeder's peak spreads by a factor of seven between the slow
and fast crossings. That spread is covered in the whole regulator by the
settling and mid_dip rows at every corner. At idle the boost draws 1.0 to
1.6 uA from vin and at most 12 nA from vout.

5. Start-up
-----------

The start-up bench ramps vin from 0 to the crossing's supply in 1 ms with
every node at 0 V, on the reference and its injector alone, and runs on to
3 ms. A second bench, ``startup_off``, leaves the injector out. The moment
of start is where the reference's current first reaches 90 % of its final
value. Both are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference (uA)
     - Start with injector, vin (V)
     - Start with injector (us)
     - Injector after start (nA)
     - Start without injector, vin (V)
     - Start without injector (us)
   * - slow_cold
     - 0.436
     - 1.347
     - 770
     - 0.003
     - 1.750
     - 1110
   * - fast_hot_low
     - 0.712
     - 1.154
     - 659
     - 3.40
     - 1.154
     - 659
   * - ss_passives_low
     - 0.590
     - 1.339
     - 765
     - 0.003
     - 1.750
     - 1110
   * - ff_passives_high
     - 0.548
     - 1.324
     - 679
     - 5.03
     - 1.324
     - 679

At both slow crossings the injector starts the reference during the ramp,
at 1.34 to 1.35 V. Without it the reference stays off through the whole
ramp. Its current then grows from about 0.2 nA at the end of the ramp,
slowly at first and then faster, and the reference starts 110 us after vin
has settled at 1.75 V. It is leakage that starts it there. At the
fast crossings leakage starts the reference at the same moment with or
without the injector, so these crossings cannot show the injector's work.
After start the injector passes at most 5 nA, against 0.44 to 0.71 uA a
branch in the reference.

In the whole regulator with the core's schematic, the planted fault
``no_injector`` shows the same at ss_cold. The reference is still off at
the end of the slow start-up bench, 200 us after its 10 ms ramp, and the
row ``startup_slow_ref`` fails. With the core extracted, the wiring between
nbias and pbias starts the reference during that ramp, and the fault is
caught by ``startup_ref`` at ss_cold instead (the note on the reference
started by its own wiring).

6. Bias and boost after the core was drawn
------------------------------------------

Drawing the core changed the reference resistor (six segments of 35 um of
res_high_po_0p69 in series) and the boost's dead-zone devices, droop mirror
and inhibit. The bias bench was run again at the four crossings with
``make crossings BLOCKS="bias boost"`` on revision 2013988, and the boost
bench with ``make crossings BLOCKS=boost`` on revision a995792, whose bias
is the same; both ended with no run failed. The figures of the earlier
sections stand for the other blocks. The reference and the sensor's tail
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference at -20 C (uA)
     - at 27 C (uA)
     - at 85 C (uA)
     - Tail floor (uA)
     - Tail at 1 mA (uA)
     - Tail at 10 mA (uA)
   * - slow_cold
     - 0.424
     - 0.466
     - 0.518
     - 0.099
     - 2.02
     - 17.4
   * - fast_hot_low
     - 0.574
     - 0.626
     - 0.694
     - 0.198
     - 2.22
     - 18.1
   * - ss_passives_low
     - 0.574
     - 0.627
     - 0.696
     - 0.133
     - 2.06
     - 17.4
   * - ff_passives_high
     - 0.444
     - 0.483
     - 0.534
     - 0.154
     - 2.06
     - 17.4

The segmented resistor lowers the reference by about 2.5 % against
section 3, and the tail follows the load as before. The boost is listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pull-down peak (uA)
     - Pulses, droop
     - Pulses, return
     - Bleeder peak (uA)
     - Bleeder decay to 1/e (us)
     - Idle from vin (uA)
     - Idle at vout (nA)
   * - slow_cold
     - 70.7
     - 1
     - 1
     - 1998
     - 4.40
     - 0.88
     - 0.006
   * - fast_hot_low
     - 32.4
     - 1
     - 1
     - 310
     - 2.89
     - 1.56
     - 12.0
   * - ss_passives_low
     - 51.5
     - 1
     - 1
     - 1942
     - 3.10
     - 1.16
     - 0.006
   * - ff_passives_high
     - 51.4
     - 1
     - 1
     - 567
     - 4.00
     - 1.30
     - 12.0

The pull-down peak rises by 37 to 49 % over section 4, and the droop side
still fires exactly once on each falling edge at every crossing. The
bleeder is within 2 % of section 4.

7. Boost after the detector's resize
------------------------------------

The droop detector now idles at 0.5 uA instead of 125 nA, and the gate
pull-down's gain is 4.3 instead of 17 (the note on the undershoot at
converged steps). The boost bench was run again at the four crossings with
``make crossings BLOCKS=boost`` on the circuits of revision 8010425, and no
run failed. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pull-down peak (uA)
     - Pulses, droop
     - Pulses, return
     - Bleeder peak (uA)
     - Bleeder decay to 1/e (us)
     - Idle from vin (uA)
     - Idle at vout (nA)
   * - slow_cold
     - 9.0
     - 1
     - 1
     - 1998
     - 4.40
     - 2.39
     - 0.006
   * - fast_hot_low
     - 1.5
     - 1
     - 1
     - 310
     - 2.89
     - 4.01
     - 12.0
   * - ss_passives_low
     - 0.5
     - 0
     - 0
     - 1942
     - 3.10
     - 3.19
     - 0.006
   * - ff_passives_high
     - 5.6
     - 1
     - 1
     - 567
     - 4.00
     - 3.22
     - 12.0

The dead zone is four times the detector's idle current, so it now opens
at about 0.33 V/us of falling vout instead of about 0.08 V/us. The bench's
150 mV edge in 1 us (0.15 V/us) lies between the two, so the pull-down
barely fires here and not at all at ss_passives_low. A load edge in the
whole regulator makes vout fall far faster than that, and there the
earlier firing is what brought the undershoot down. A slower load edge
was checked once: 10 uA to 10 mA in 5 us at ss_hot on the extracted core
gave 106.3 mV of undershoot, against 129.5 mV with the former boost
(``signoff sim signoff/boglet.toml load_step --corner ss_hot`` in copies
whose load edge was stretched to 5 us, with the 1 ns step windows). The
bleeder is unchanged. The idle current from vin rose by 1.5 to 2.5 uA,
as the detector, its bias stack and the dead-zone copy each carry four
times their former current.

8. Amplifier with the current buffers
-------------------------------------

The amplifier now carries the current-buffer compensation, and its tail
floor is 0.5 uA instead of 0.15 uA (the note on supply rejection at light
load). Its bench now also gives the buffers' bias as the bias block does,
with 0.5 uA into a pfet diode on pbias and the sensed current (0.03 uA
light, 16.5 uA full) into an nfet diode on sense. It was
run again at the four crossings with ``make crossings BLOCKS=amplifier``
on revision b874dbf, and no run failed. The results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, light (dB)
     - Offset, light (mV)
     - gm, light (uS)
     - Tail, light (uA)
     - Gain, full (dB)
     - Offset, full (mV)
     - gm, full (uS)
     - Tail, full (uA)
   * - slow_cold
     - 33.41
     - -0.85
     - 10.12
     - 0.651
     - 35.34
     - -2.78
     - 192.4
     - 17.35
   * - fast_hot_low
     - 32.08
     - 0.22
     - 7.87
     - 0.666
     - 36.23
     - -2.24
     - 160.4
     - 17.62
   * - ss_passives_low
     - 33.41
     - -0.85
     - 10.12
     - 0.651
     - 35.34
     - -2.78
     - 192.4
     - 17.35
   * - ff_passives_high
     - 31.99
     - 0.66
     - 7.89
     - 0.666
     - 36.73
     - -1.80
     - 159.9
     - 17.63

With the buffers' common-gate devices on its output node, the open-loop
gain fell by 2.6 to 3.8 dB at the light tail, to 32.0 to 33.4 dB, and by
about 1.3 dB at the full tail, to 35.3 to 36.7 dB. The systematic offset at fb is at most 2.78 mV. It moves by about
2 mV between the light and the full tail, which sets the load regulation
in the records. The gm at the light tail doubled with the higher tail
floor.

9. Every block with the current buffers
---------------------------------------

The sensed-current pin that the amplifier's buffers take from the bias
cell had not been added to the bias, boost and start-up benches, so those
three benches stopped at once on the bias cell's port list (the note on
the block benches' bias port). With the pin added, every bench was run at
the four crossings with ``make crossings`` on the circuits of revision
45896ed, which ended with ``crossings: 0 of 20 runs failed``. The
amplifier read exactly as in section 8. The boost read exactly as in
section 7, to the digits printed there. The reference and the sensor's
tail are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference at -20 C (uA)
     - at 27 C (uA)
     - at 85 C (uA)
     - Tail floor (uA)
     - Tail at 1 mA (uA)
     - Tail at 10 mA (uA)
   * - slow_cold
     - 0.424
     - 0.466
     - 0.518
     - 0.436
     - 2.36
     - 17.7
   * - fast_hot_low
     - 0.574
     - 0.626
     - 0.694
     - 0.727
     - 2.75
     - 18.6
   * - ss_passives_low
     - 0.574
     - 0.627
     - 0.696
     - 0.585
     - 2.51
     - 17.9
   * - ff_passives_high
     - 0.444
     - 0.483
     - 0.534
     - 0.566
     - 2.47
     - 17.8

The reference is unchanged from section 6. The tail floor is now 0.44 to
0.73 uA from the wider floor device, and the tail at 1 mA and 10 mA rises
by that floor. The start-up is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference (uA)
     - Start with injector, vin (V)
     - Start with injector (us)
     - Injector after start (nA)
     - Start without injector, vin (V)
     - Start without injector (us)
   * - slow_cold
     - 0.424
     - 1.348
     - 770
     - 0.003
     - 1.750
     - 1200
   * - fast_hot_low
     - 0.694
     - 1.155
     - 660
     - 3.40
     - 1.155
     - 660
   * - ss_passives_low
     - 0.574
     - 1.340
     - 766
     - 0.003
     - 1.750
     - 1200
   * - ff_passives_high
     - 0.534
     - 1.325
     - 679
     - 5.03
     - 1.325
     - 679

Without the injector the slow crossings start only after the ramp has
reached 1.75 V, now at 1200 us against 1110 us in section 5.

Each of these transient benches was run once more with its step cap
halved, at one crossing, in a copy of the same revision. The boost at
slow_cold (10 ns to 5 ns) moved its pull-down peak from 9.0414 to
9.0435 uA, its bleeder peak from 1997.9 to 1998.1 uA and its decay from
4.4019 to 4.4039 us, all by less than 0.1 %. The start-up at slow_cold and
the start-up without the injector at fast_hot_low (2 us to 1 us) printed
the same figures to five digits.

10. Boost with the keep-alive, and the load edges at the crossings
------------------------------------------------------------------

The hold node of the release bleeder now idles on a keep-alive current of
0.8 to 3 nA instead of falling to 0 V (the note on the release edge from a
long idle). The boost bench was run again at the four crossings with
``make crossings BLOCKS=boost`` on the circuits of revision 713b8ee, and
no run failed. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pull-down peak (uA)
     - Pulses, droop
     - Pulses, return
     - Bleeder peak (uA)
     - Bleeder decay to 1/e (us)
     - Idle from vin (uA)
     - Idle at vout (nA)
   * - slow_cold
     - 8.75
     - 1
     - 1
     - 2137
     - 4.31
     - 2.44
     - 1851
   * - fast_hot_low
     - 1.33
     - 1
     - 1
     - 694
     - 2.64
     - 4.12
     - 3810
   * - ss_passives_low
     - 0.08
     - 0
     - 0
     - 2222
     - 2.99
     - 3.26
     - 2438
   * - ff_passives_high
     - 5.05
     - 1
     - 1
     - 795
     - 3.80
     - 3.34
     - 3489

The bleeder now draws 1.9 to 3.8 uA at vout at idle. Its peak rose to
0.69 to 2.22 mA, because hold starts near the bleeder's threshold. The
pull-down's peaks are 3 to 12 % lower than in section 7 where it fires,
because xn61 carries 40 times the keep-alive at idle and widens the dead
zone a little. It still does not fire at ss_passives_low on the bench's
slow edge.

The load-step and mid-load benches of the whole regulator were run once
at the twelve crossings of 1.75 and 1.95 V with -20 and 85 C for the tt,
ss and ff processes, each with its corner's resistors and capacitors
(nominal, high and low), every leaf extracted and every edge taken from
the settled idle state. The command was ``signoff sim
signoff/boglet.toml load_step load_mid --corner tt,ss_cold,ff_hot --at
vdd=1.75,1.95 --at temp=-20,85 --samples 0`` on revision 713b8ee, and no
run failed. Settling through 1 mA and the dip are the worst over the four
edges of load_mid. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - Input (V)
     - Undershoot (mV)
     - Settling (us)
     - Peak after the rise (V)
     - Peak after the release (V)
     - Settling through 1 mA (us)
     - Dip through 1 mA (mV)
     - Idle draw (uA)
   * - tt
     - -20
     - 1.75
     - 137.9
     - 1.70
     - 1.605
     - 1.674
     - 2.20
     - 1.04
     - 13.0
   * - tt
     - -20
     - 1.95
     - 134.3
     - 1.63
     - 1.614
     - 1.672
     - 2.08
     - 1.11
     - 13.7
   * - tt
     - 85
     - 1.75
     - 152.9
     - 1.78
     - 1.639
     - 1.717
     - 2.23
     - 2.11
     - 13.9
   * - tt
     - 85
     - 1.95
     - 149.6
     - 1.62
     - 1.651
     - 1.728
     - 2.13
     - 3.34
     - 14.4
   * - ss
     - -20
     - 1.75
     - 143.3
     - 1.92
     - 1.614
     - 1.683
     - 2.56
     - 1.26
     - 10.9
   * - ss
     - -20
     - 1.95
     - 139.3
     - 1.81
     - 1.625
     - 1.681
     - 2.42
     - 1.21
     - 11.5
   * - ss
     - 85
     - 1.75
     - 157.1
     - 2.11
     - 1.647
     - 1.724
     - 2.68
     - 1.15
     - 11.6
   * - ss
     - 85
     - 1.95
     - 153.6
     - 1.82
     - 1.662
     - 1.739
     - 2.53
     - 1.12
     - 12.1
   * - ff
     - -20
     - 1.75
     - 131.7
     - 1.56
     - 1.590
     - 1.665
     - 1.95
     - 1.84
     - 15.8
   * - ff
     - -20
     - 1.95
     - 128.5
     - 1.50
     - 1.597
     - 1.666
     - 1.85
     - 2.25
     - 16.6
   * - ff
     - 85
     - 1.75
     - 146.5
     - 1.59
     - 1.624
     - 1.709
     - 1.96
     - 0.92
     - 17.4
   * - ff
     - 85
     - 1.95
     - 143.3
     - 1.49
     - 1.632
     - 1.717
     - 1.87
     - 1.13
     - 18.1

Every crossing settles within 3 us, at most 2.11 us in load_step and
2.68 us through 1 mA, both at ss, 85 C and 1.75 V, which is the sign-off's
ss_hot corner. The peak after the rising edge passes the aim of 1.65 V at
85 C and 1.95 V for ss (1.662 V) and tt (1.651 V), as it does over
mismatch at ss_hot (listed as pending).
