Boglet capacitor-less LDO regulator
===================================

Boglet is a low-dropout regulator for SKY130 that needs no external
capacitor. It turns a rippling 1.75 to 1.95 V buck rail into a 1.5 V supply
for the ADC and clock of a wearable biosignal chip, at loads from 10 uA to
10 mA, with a MIM output capacitor of 198 pF on chip. A cascoded replica of the
pass device senses the pass gate's voltage and sets the error amplifier's
tail from it, so the amplifier's bandwidth follows the load and the loop
keeps its phase margin from idle to full load. Most of the compensation
reaches the gate through common-gate current buffers, and a feed-forward
capacitor from vin makes the gate follow the input's ripple, so the output
stays quiet at every load, not only at full load.

Every figure in this datasheet is marked with its source. *Extracted* is a
simulation of the whole regulator in which each of the four drawn leaves
(core, pass array, divider and output capacitor) is its Magic extraction,
capacitance only, with the pass array's fingers merged into eight devices
and the wiring between the leaves as wire loads taken from the drawn
macro. *Model* is the Verilog-A model. *Records* are runs that CI does not
make. The extracted and model figures, the curves drawn from the sign-off,
the model table and the CPU table come from ``make signoff`` on revision
713b8ee, which ran all six sign-off configurations and ended in SIGNOFF
PASS for each (``make plots model-table`` and ``doc/cpu_table.py`` drew
the curves and tables from its run folders). The records come from the
record targets on revision b874dbf, before the leaves were drawn, as given
in the record of rejection, regulation and noise.

1. Pins
-------

The regulator has four pins, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - vin
     - supply
     - 1.75 to 1.95 V
     - input from the buck rail, ripple included
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - vref
     - input
     - 0.9 V
     - reference; the output is 5/3 of it
   * - vout
     - output
     - 1.5 V
     - regulated output, 10 uA to 10 mA

The drawn core (``boglet_core``) has two more pins, gate and fb, which the
top level ties to the pass array and to the divider's tap.

2. Block diagram
----------------

The blocks and their connections are shown below.

::

    vin ──┬────────────┬───────────────────┬─────────────────────┐
          │            │                   │                     │
    ┌─────┴─────┐ ┌────┴────────┐ tail ┌───┴─────────┐  gate ┌───┴────────┐
    │ startup   ├─┤ bias        ├─────►│ error_amp   ├──────►│ pass       │
    │ injector  │ │ beta-mult.  │◄─────┤ inp = fb    │       │ 2.5 mm     │
    └───────────┘ │ gate sensor │ gate │ inn = vref  │◄─┐Cc1 │ pfet_01v8  │
                  │             ├─────►│ Cc2, Cff    │  │Cc2 │            │
                  └─────────────┘sense └──┬──────┬───┘  │    └───┬────────┘
                  ┌─────────────┐  tail   │      │ fb   └─ vout ─┼──────► vout
                  │ boost       ├────────►│      │               │
                  │ droop pull, │◄── vout ┼──────┼───────────────┤
                  │ bleeder     │         │  ┌───┴──────┐   ┌────┴─────┐
                  └─────────────┘         │  │ divider  │   │ cap      │
    vref ─────────────────────────────────┘  │ 3/5 tap  │   │ 198 pF   │
                                             └───┬──────┘   └────┬─────┘
    vss ─────────────────────────────────────────┴───────────────┘

The blocks are listed in the following table. Each is one hand-written
SPICE file in ``circuit/``.

.. list-table::
   :header-rows: 1

   * - Block
     - Topology
   * - boglet_error_amp
     - five-transistor OTA, lvt nfet pair on fb and vref, lvt pfet mirror,
       with current-buffer compensation: Cc1 of 2 x 1.51 pF from the gate to
       vout (Miller), Cc2 of 2 x 1.51 pF from vout into a common-gate nfet
       onto the gate, and Cff of 4 x 1.51 pF from vin into a second one;
       each buffer has a copy on the mirror's diode side
   * - boglet_bias
     - beta-multiplier reference of 0.5 uA a branch, and the gate sensor: a
       pfet replica of 1/594 of the pass array under a pfet cascode that
       holds its drain at vout, mirrored into the tail above a floor of
       0.5 uA, and a sixteenth of it into the buffers' bias
   * - boglet_boost
     - droop side, a capacitive common-gate detector that pulls the gate
       down once for each falling edge of vout; release side, a rise
       detector charging a hold node that drives a decaying bleeder at
       vout, with a keep-alive of a few nA that holds the node just below
       the bleeder's turn-on
   * - boglet_startup
     - current injection into the reference's diode, cut off by the
       reference's own mirror
   * - boglet_pass
     - common-source pfet_01v8 array, 2.5 mm at L = 0.18 um
   * - boglet_divider
     - five equal res_high_po units of 60 kOhm, tap at 3/5
   * - boglet_cap
     - 110 cap_mim_m3_1 units of 30 x 30 um, 198 pF

The pass device inverts, so fb drives the diode side of the amplifier's
mirror and vref its output side. The tail is the floor plus the pass
current over the replica's ratio, so the amplifier's transconductance, and
with it the loop's crossover, rises with the load while the output pole
moves out with the pass device's transconductance.

A Miller capacitor alone would hold the gate to vout at the ripple
frequency, so that the pass's Vsg carries the ripple and only loop gain
removes it. Here Cc2's current reaches the gate through a common-gate
buffer whose source sits near vss, which splits the poles without tying
the gate to vout, and Cff injects the input's ripple into the gate through
a second buffer, cancelling the coupling of Cc1 and the pass's own Cgd, so
the gate follows vin. The Miller part Cc1 remains because a current buffer
must stay faster than the inner loop through Cc2, the gate and the pass,
whose crossover grows with the pass's transconductance at heavy load. The
buffers idle at 0.15 uA plus a sixteenth of the sensed current, and their
copies on the diode side make the mirror carry that current on both sides,
so the pair sees no offset from it.

3. Operating conditions
-----------------------

The conditions under which the characteristics hold are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Input voltage
     - 1.75
     - 1.95
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Load current
     - 0.01
     - 10
     - mA
   * - Load edge, 10 uA to 10 mA
     - 1
     -
     - us
   * - Load capacitance at vout, beyond the macro's own 198 pF
     -
     - 0
     - pF

Every bench of the whole regulator drives vref with 0.9 V through 10 kOhm,
and no other source resistance and no load edge faster than 1 us was
simulated. Every bench loads vout with no capacitance of its own. Added
capacitance lowers the light-load phase margin and can take it below 45
degrees. The sensor and model benches hold their blocks' pins with
sources.

The corners are tt (typical, 27 C, 1.85 V), ss_cold (slow, -20 C, 1.75 V,
high resistors and capacitors), ss_hot (slow, 85 C, 1.75 V, high) and
ff_hot (fast, 85 C, 1.95 V, low). A row whose conditions name an input
voltage runs at that voltage at every corner.

4. Electrical characteristics
-----------------------------

The characteristics are listed in the following table. Typ is the tt
corner. Min and max are the least and greatest over the four corners, or
over the 30 mismatch samples where the row says so, and each names its
corner or sample. Where a row spans several inputs or loads, each corner's
figure is its worst over them. The limit is the
specification's or a project row's where the row has one, and an aim
where it says so.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Output error
     - 1.75, 1.85, 1.95 V; 10 uA, 1 mA, 10 mA
     - 0.28 (ss_hot)
     - 0.43
     - 0.44 (ss_cold)
     - %
     - ≤ 2
     - extracted
   * - Output error, mismatch
     - ss_cold, 30 samples, every input and load
     - 0.23 (sample 3)
     -
     - 1.03 (sample 30)
     - %
     - ≤ 2
     - extracted
   * - Output error, mismatch at idle
     - ff_hot, 1.95 V, 10 uA, 30 samples
     - 0.003 (sample 20)
     -
     - 0.82 (sample 19)
     - %
     - ≤ 2
     - extracted
   * - Dropout
     - 10 mA, output 1 % below its value at 1.95 V
     - 43.3 (ff_hot)
     - 54.1
     - 88.9 (ss_cold)
     - mV
     - ≤ 200
     - extracted
   * - Quiescent current
     - 10 uA load, tt
     -
     - 13.6
     -
     - uA
     - ≤ 30
     - extracted
   * - Supply current at idle
     - ff_hot, 1.95 V, 10 uA, 30 samples
     - 16.7 (sample 8)
     -
     - 21.6 (sample 21)
     - uA
     - ≤ 30
     - extracted
   * - Phase margin
     - least over 10 uA to 10 mA, 1.75 and 1.95 V
     - 59.3 (ff_hot)
     - 60.2
     - 63.4 (ss_cold)
     - deg
     - ≥ 45
     - extracted
   * - Supply rejection
     - 50 kHz, 10 mA, 1.75 V
     - 45.6 (ss_cold)
     - 47.0
     - 47.9 (ss_hot)
     - dB
     - ≥ 26 (36 stretch)
     - extracted
   * - Supply rejection
     - 50 kHz, 1 mA, 1.75 V
     - 38.0 (ss_hot)
     - 40.2
     - 40.5 (ss_cold)
     - dB
     - ≥ 26
     - extracted
   * - Supply rejection
     - 50 kHz, 100 uA, 1.75 V
     - 24.4 (ss_hot)
     - 27.9
     - 29.0 (ff_hot)
     - dB
     - ≥ 16
     - extracted
   * - Supply rejection
     - 50 kHz, 10 uA, 1.75 V
     - 20.6 (ss_hot)
     - 24.3
     - 26.5 (ff_hot)
     - dB
     - ≥ 10
     - extracted
   * - Supply rejection
     - 1 kHz, 10 mA, 1.75 V
     - 45.4 (ss_cold)
     - 47.3
     - 49.1 (ff_hot)
     - dB
     -
     - extracted
   * - Supply rejection
     - 10 kHz, 10 mA, 1.75 V
     - 45.4 (ss_cold)
     - 47.3
     - 49.0 (ff_hot)
     - dB
     -
     - extracted
   * - Supply rejection
     - 1 kHz, 10 uA, 1.75 V
     - 47.6 (ff_hot)
     - 49.9
     - 54.3 (ss_hot)
     - dB
     -
     - extracted
   * - Supply rejection
     - 10 kHz, 10 uA, 1.75 V
     - 42.2 (ff_hot)
     - 43.4
     - 43.7 (ss_cold)
     - dB
     -
     - extracted
   * - Supply rejection
     - 1 MHz, 10 mA, 1.75 V
     - 14.9 (ss_hot)
     - 18.3
     - 18.5 (ff_hot)
     - dB
     -
     - records
   * - Undershoot
     - 10 uA to 10 mA in 1 us
     - 143 (ss_cold)
     - 144
     - 157 (ss_hot)
     - mV
     - ≤ 200
     - extracted
   * - Undershoot, mismatch
     - as above, ss_hot and ff_hot, 30 samples each
     - 138 (ff_hot sample 13)
     -
     - 169 (ss_hot sample 27)
     - mV
     - ≤ 200
     - extracted
   * - Peak after the rising edge
     - 10 uA to 10 mA in 1 us, highest vout before the release
     - 1.614 (ss_cold)
     - 1.630
     - 1.647 (ss_hot)
     - V
     -
     - extracted
   * - Peak after the rising edge, mismatch
     - as above, ss_hot and ff_hot, 30 samples each
     - 1.602 (ff_hot sample 30)
     -
     - 1.666 (ss_hot sample 11)
     - V
     -
     - extracted
   * - Overshoot
     - 10 mA to 10 uA in 1 us
     - 188 (ss_cold)
     - 203
     - 227 (ss_hot)
     - mV
     -
     - extracted
   * - Peak after the release
     - 10 mA to 10 uA in 1 us
     - 1.683 (ss_cold)
     - 1.699
     - 1.724 (ss_hot)
     - V
     -
     - extracted
   * - Peak after the release, mismatch
     - as above, ss_hot and ff_hot, 30 samples each
     - 1.697 (ff_hot sample 21)
     -
     - 1.737 (ff_hot sample 19)
     - V
     -
     - extracted
   * - Settling to 1 %
     - after either load edge
     - 1.49 (ff_hot)
     - 1.64
     - 2.11 (ss_hot)
     - us
     - ≤ 3
     - extracted
   * - Settling to 1 %, mismatch
     - ss_hot and ff_hot, 30 samples each
     - 1.41 (ff_hot sample 25)
     -
     - 2.54 (ss_hot sample 12)
     - us
     - ≤ 3
     - extracted
   * - Undershoot through 1 mA
     - 10 uA to 1 mA to 10 mA and back, 1 us edges
     - 82 (ss_cold)
     - 84
     - 89 (ss_hot)
     - mV
     - ≤ 200
     - extracted
   * - Settling through 1 mA
     - as above, each edge, to 1 % of the final value
     - 1.87 (ff_hot)
     - 2.12
     - 2.68 (ss_hot)
     - us
     - ≤ 3
     - extracted
   * - Peak through 1 mA
     - as above, highest vout after any edge (after the release to 10 uA)
     - 1.629 (ss_cold)
     - 1.638
     - 1.668 (ss_hot)
     - V
     -
     - extracted
   * - Load regulation
     - 10 uA to 10 mA, 1.75 V
     - -4.93 (ss_hot)
     - -3.20
     - -2.66 (ss_cold)
     - mV
     -
     - records
   * - Line regulation
     - 1.75 to 1.95 V, 10 mA
     - 2.70 (ff_hot)
     - 3.25
     - 3.71 (ss_cold)
     - mV/V
     -
     - records
   * - Start-up time
     - input 0 to 1.75 V in 10 us, 10 mA, to 2 % of 1.5 V
     - 9.3 (ff_hot)
     - 9.5
     - 10.0 (ss_hot)
     - us
     - ≤ 50
     - extracted
   * - Start-up peak
     - as above
     - 1.539 (ff_hot)
     - 1.551
     - 1.619 (ss_hot)
     - V
     - ≤ 1.65
     - extracted
   * - Start-up peak, mismatch
     - as above, ss_hot, 30 samples
     - 1.594 (sample 12)
     -
     - 1.636 (sample 21)
     - V
     - ≤ 1.65
     - extracted
   * - Output noise density
     - 10 mA, 100 kHz
     - 66 (ss_cold)
     - 70
     - 82 (ss_hot)
     - nV/rtHz
     -
     - records, estimate
   * - Output noise
     - 10 mA, 10 Hz to 100 kHz
     - 23.6 (ss_cold)
     - 25.1
     - 28.8 (ss_hot)
     - uV rms
     -
     - records, estimate
   * - Output noise
     - 10 uA, 10 Hz to 100 kHz
     - 59.2 (ss_cold)
     - 63.4
     - 76.1 (ss_hot)
     - uV rms
     -
     - records, estimate
   * - Gate sensor ratio
     - pass current over sensed tail, vout 1.5 V
     - 568 (ss_hot)
     - 570
     - 592 (ss_cold)
     -
     - 480 to 720
     - extracted
   * - Tail at full load
     - 10 mA of pass current
     - 17.4 (ss_cold)
     - 18.2
     - 18.2 (ss_hot)
     - uA
     -
     - extracted
   * - Model agreement
     - supply rejection at 50 kHz, 10 mA, 1.75 V
     - 0.49 (ff_hot)
     - 0.55
     - 0.98 (ss_hot)
     - dB
     - ≤ 3
     - model and extracted
   * - Model agreement
     - supply rejection at 50 kHz, 1 mA, 1.75 V
     - 1.10 (ff_hot)
     - 1.89
     - 3.25 (ss_hot)
     - dB
     - aim 3
     - model and extracted
   * - Model agreement
     - supply rejection at 50 kHz, 100 uA, 1.75 V
     - 0.73 (ff_hot)
     - 1.27
     - 1.74 (ss_hot)
     - dB
     - aim 3
     - model and extracted
   * - Model agreement
     - supply rejection at 50 kHz, 10 uA, 1.75 V
     - 0.45 (ff_hot)
     - 0.53
     - 1.16 (ss_hot)
     - dB
     - aim 3
     - model and extracted

The supply rejection at 50 kHz and 1.75 V is listed against load in the
following table, at each corner, with the limits of the project's rows
(10 uA to 1 mA) and of the specification (10 mA). The previous circuit,
with a 4.5 pF Miller capacitor, is given for comparison. Both are
extracted, the previous one from ``signoff sim signoff/boglet.toml psr
--corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.75`` on cec3fc7 with its
load set to each value.

.. list-table::
   :header-rows: 1

   * - Load
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
     - Limit (dB)
     - Previous, least (dB)
   * - 10 uA
     - 24.3
     - 21.4
     - 20.6
     - 26.5
     - ≥ 10
     - -0.1 (ss_hot)
   * - 100 uA
     - 27.9
     - 25.6
     - 24.4
     - 29.0
     - ≥ 16
     - 4.2 (ss_hot)
   * - 1 mA
     - 40.2
     - 40.5
     - 38.0
     - 38.5
     - ≥ 26
     - 17.3 (ss_hot)
   * - 10 mA
     - 47.0
     - 45.6
     - 47.9
     - 47.6
     - ≥ 26 (36 stretch)
     - 33.6 (ss_hot)

The noise figures are estimates. ngspice has no periodic noise analysis and
its devices are silent in a transient, so they are the small-signal noise
of the linearised operating point from ``.noise``. They include the bench
reference's 10 kOhm and exclude the noise of a real reference. At 10 mA the
divider's thermal noise, raised by 5/3, makes most of the output noise
above a few kilohertz, and the amplifier's input pair its flicker noise.
Both kinds of poly resistor were checked to make their full thermal noise.

Neither peak after a load edge has a limit in the specification. After
the rising edge the gate pull-down overdrives the pass briefly, and the
output peaks at up to 1.666 V over mismatch, above the aim of 1.65 V that
the design review set from the start-up ceiling (listed as open). After
the release the pass cannot sink, and the output peaks at up to 1.737 V
at ff_hot before the release bleeder brings it back within the settling
time.

Every transient figure comes from a bench that holds ngspice's time step
under 1 ns through each load edge and the start-up that its figures read,
and every measurement refuses a record whose step is coarser there.
Benches whose figures are settled readings run at their coarse step. Halving the step moved no
figure by more than 0.31 mV (the note on the transient benches' time
step). Each load edge is timed from the end of the plateau before it.
The load-step benches apply their first edge, and the quiescent bench takes
its reading, 1 ms after start-up at 10 uA, from the settled idle state. The
measurement refuses the reading unless the supply current has stayed within
0.5 % over the 100 us before it.

5. Typical curves
-----------------

Each curve below is drawn by ``make plots`` (``doc/plots.py``) from the run
folders of the sign-off run named at the top, with every leaf extracted,
except the supply rejection against frequency, which comes from
``make records-plot`` (``doc/plots_records.py``) after ``make records``.

The loop gain at 1.95 V is shown at light and full load, at ff_hot, where
light-load margin binds, and at ss_cold, where the full-load margin is
least. The solid lines are the gain and the dotted ones the phase.

.. image:: plots/loop_gain.png

The supply rejection at 1.75 V is shown from 10 Hz to 10 MHz at the four
loads and corners, from the records. It is flat up to the loop's corner,
which moves out with the load from a few kilohertz at 10 uA to 100 to
250 kHz at 10 mA, and then falls about 20 dB a decade. At light load it
has a notch near 200 kHz (10 uA) and 600 kHz (100 uA) before the output
capacitor takes over. At 10 mA it crosses 0 dB at 4 to 5 MHz, and above
that ripple reaches the output raised by up to 4.0 dB near 8 MHz.

.. image:: plots/psr.png

The supply rejection at 50 kHz and 1.75 V is shown against load at the
four corners, with the limits of the rows.

.. image:: plots/psr_load.png

The load step from 10 uA to 10 mA and back, with 1 us edges, is shown at
the four corners.

.. image:: plots/load_step.png

The start-up from an input ramp of 0 to 1.75 V in 10 us with a 150 Ohm
load is shown at the four corners.

.. image:: plots/startup.png

The output against a falling input at 10 mA is shown at the four corners.

.. image:: plots/dropout.png

The gate sensor's tail against the pass current is shown at the four
corners. It is the technique's curve, in which the tail follows the load
from a floor of 0.47 to 0.84 uA to about 18 uA at 10 mA.

.. image:: plots/sensor.png

6. Layout
---------

6.1 The macro
~~~~~~~~~~~~~

Boglet is delivered as the macro ``boglet``, drawn by ``layout/boglet.tcl``
in Magic from the GDS of its four leaves, with its LEF written by Magic
(``build/layout/boglet.lef``).
It measures 601.0 x 414.5 um (249,117 um²). The core sits on the left.
The divider stands in the channel beside it, with its tap level with the
core's fb pin, under a metal3 sheet on vss that shields it from the lines
that cross it. The output capacitor fills the right, and the pass array
lies above it with its gate strap facing the core. Power runs on metal4
and metal5. vin is a metal5 sheet over the pass's source bus that forms
the vin pin, vout a metal5 sheet over its drain bus that drops onto the
capacitor's bus and runs to the vout pin, and vss a 28 um metal5 strap from
the core's and the capacitor's returns to the vss pin. The divider's top is
taken from the vout pin's strap, so the loop holds vout at the pin. Magic's
full rules and the kit's KLayout deck report no error on the macro, and
netgen matches its flat extraction to ``circuit/boglet_macro.sp``
(``make signoff`` on 713b8ee).

.. image:: plots/macro.png

The pins are listed in the following table (boxes in um, in the macro's
coordinates, as the LEF gives them).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Box
   * - vin
     - metal5
     - top
     - 224.96, 385.63 to 384.97, 414.49
   * - vout
     - metal5
     - top
     - 395.47, 393.40 to 415.47, 414.49
   * - vref
     - metal4
     - top
     - 164.91, 382.88 to 165.41, 414.49
   * - vss
     - metal5
     - bottom
     - 185.96, 0 to 213.96, 107.99

Magic writes the LEF with every other shape of the macro as an
obstruction on its layer. Its size and pins, as ``make layout`` writes
them on 713b8ee, are (one line a pin):

.. code-block:: text

   MACRO boglet
     CLASS BLOCK ;
     FOREIGN boglet ;
     ORIGIN -0.400 0.000 ;
     SIZE 601.020 BY 414.490 ;
     PIN vss     LAYER met5 ;  RECT 185.960   0.000 213.960 107.990 ;
     PIN vout    LAYER met5 ;  RECT 395.470 393.400 415.470 414.490 ;
     PIN vin     LAYER met5 ;  RECT 224.960 385.630 384.970 414.490 ;
     PIN vref    LAYER met4 ;  RECT 164.910 382.880 165.410 414.490 ;

The leaves are listed in the following table. Each has its own
configuration of kind analog with one row on that leaf alone, in the whole
regulator with the other leaves as schematics.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Script
     - Size (um)
     - Configuration and row
   * - boglet_core
     - ``layout/boglet_core.tcl``
     - 164.2 x 414.5
     - ``boglet_core.toml``, core_dropout
   * - boglet_pass
     - ``layout/boglet_pass.tcl``
     - 160.5 x 56.0
     - ``boglet_pass.toml``, pass_dropout
   * - boglet_divider
     - ``layout/boglet_divider.tcl``
     - 17.1 x 276.7
     - ``boglet_divider.toml``, divider_error
   * - boglet_cap
     - ``layout/boglet_cap.tcl``
     - 376.5 x 319.0
     - ``boglet_cap.toml``, cap_undershoot

The pass array is one row of 320 fingers of 7.8/0.18 um from the kit's
generator in one n-well ring, each finger's gate strapped at both ends and
the gate's two straps joined by a metal3 frame. Its source and drain buses
are 22 um of metal3 and metal4 joined by via3 arrays. The divider is seven
res_high_po_1p41 units of 1.41 x 260 um in one row, ordered D L U L U L D
(U the two units above the tap, L the three below, D a dummy on vss), so
both halves share a centroid. The capacitor is 110 MIM units of 30 x 30 um
in 11 columns and 10 rows (199.98 pF in the kit's typical model), with
the bottom plates joined into one metal3 plane on vss and the top plates
strapped on metal5 to vout.

The gate sensor's replica xp4 stays in the core, as the device nearest the
core's gate pin, about 23 um from the pass array's gate strap. The
sensor's ratio needs only 20 %, while a replica inside the array would
bring its drain, a node held near vout by the cascode, through the array's
heavy buses. The array's gradients are set by its own heat, at most
4.5 mW at ff_hot, and by the 160 um length of the row, and shift the
ratio by a few percent at most against a single finger's mismatch of about
6 mV in its threshold. The row sensor_ratio measures the ratio on the
extracted macro's leaves at every corner.

6.2 The core
~~~~~~~~~~~~

The core is drawn by ``layout/boglet_core.tcl`` in Magic from the kit's
device generators and measures 164.2 x 414.5 um (68,043 um²). Magic's
full rules and the kit's KLayout deck report no error and netgen matches it
to the schematic (``make signoff`` on 713b8ee). The input pair is
4 + 4 units in ABBA ABBA with dummies, the mirror 2 + 2 in ABBA and the
reference's pair BBABB, each group in one guard ring, and the rise diode
xn50 sits beside its replica xn53. The MIM units sit in two rows at the
bottom. Above them the bleeder, the droop and release sides of the boost,
the reference with the gate sensor and start-up, and the amplifier are
placed in levels of guard rings between bands of metal3 rails. Named
metal4 trunks join the rails, the inner nets on the left and the supplies
and the gate on the right. nbias, pbias, fb and vref run between vss
shields. The bleeder and the gate pull-down have rails of their own into
the pins, and the quiet lines of the reference, the amplifier and the MIM
plates meet them only on the pins. The drops at the ties are recorded in
the note "IR drops of the core's supplies and gate".

The ports are metal4 pins on the right edge, which faces the divider,
the pass array and the capacitor in the macro. The gate sensor's replica
xp4 is the device nearest the gate pin. The pins are listed in the following table (boxes in um,
in the cell's coordinates).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Box
     - Carries
   * - vin
     - metal4
     - 162.56, 280.20 to 164.56, 290.20
     - supply of the core
   * - vss
     - metal4
     - 162.56, 192.60 to 164.56, 202.60
     - ground, the bleeder's and the pull-down's return
   * - vref
     - metal4
     - 162.56, 382.88 to 164.56, 384.28
     - reference input, next to the input pair
   * - fb
     - metal4
     - 162.56, 380.88 to 164.56, 382.28
     - feedback input, next to the input pair
   * - gate
     - metal4
     - 162.56, 302.90 to 164.56, 312.90
     - pass gate, up to 1.07 mA of pull-down
   * - vout
     - metal4
     - 162.56, 221.52 to 164.56, 231.52
     - output, up to 2.22 mA of bleeder

.. image:: plots/layout.png

6.3 Currents
~~~~~~~~~~~~

Every path that carries more than 0.1 mA is sized to the kit's average
current limits at Tj = 90 C, as the technology LEF of the kit's
sky130_fd_sc_hd library gives them: 0.36 mA a cut for mcon, 0.29 mA for
via1, 0.48 mA for via2 and via3 and 2.49 mA for via4, and 2.8 mA/um of
width for metal1 and metal2, 6.8 mA/um for metal3 and metal4 and
10.17 mA/um for metal5. The heavy paths are listed in the following table,
with cuts counted in the written GDS. The core's every stripe and riser is
listed in the note "IR drops of the core's supplies and gate".

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Width (um)
     - Cuts
     - Current (mA)
     - Limit (mA)
   * - core, bleeder's vss and vout rails to the pins
     - metal3, via3
     - 3.0
     - 28 each
     - 2.22
     - 20.4, 13.4
   * - core, pull-down's gate rail and trunk
     - metal3, via3, metal4
     - 1.4, 2.0
     - 12, 12
     - 1.07
     - 9.52, 5.76, 13.6
   * - core, pull-down's vss rail to the pin
     - metal3, via3
     - 3.0
     - 14
     - 1.07
     - 20.4, 6.72
   * - core, boost's vin rail to the pin
     - metal3, via3
     - 1.4
     - 12
     - 0.31
     - 9.52, 5.76
   * - pass, each source or drain stripe
     - metal1, metal2
     - 0.26
     - 21 mcon, 22 via1
     - 0.076
     - 0.73
   * - pass, vin and vout buses
     - metal3, metal4
     - 22.0
     - over 8,600 via2, 21,600 via3
     - 12.1
     - 149.6
   * - macro, vin sheet over the pass
     - metal5, via4
     - 160
     - via4 array over the bus
     - 12.1
     - 1627
   * - macro, vout from the pass to the pin
     - metal5
     - 20
     -
     - 12.1
     - 203
   * - macro, core's vin, vout, vss and gate ties
     - metal4, via4
     - 10
     - via4 arrays of 10 x 6 to 28 x 10 um
     - 2.22 at most
     - 68
   * - macro, vss strap to the pin
     - metal5
     - 28
     -
     - 3.3 (bleeder and pull-down)
     - 285

6.4 IR drops
~~~~~~~~~~~~

Extraction is capacitance only, so the drops were found apart from it. In
the core, Magic's resistance extraction of vin, vout, vss and the gate bus
(``make ir-drop`` on the layout of 713b8ee) was solved with the devices'
currents at tt, 1.85 V and 10 mA plus the bleeder's 2.22 mA. The worst drops are
listed in the following table, from the note "IR drops of the core's
supplies and gate".
The former core shared 15.5 Ohm of vss between the bleeder and the pin and
lifted these ties by 20 to 32 mV.

.. list-table::
   :header-rows: 1

   * - Ties
     - vss
     - vin
     - vout
   * - reference
     - +1.13 mV
     - -0.47 mV
     -
   * - amplifier
     - +1.08 mV
     - -0.95 mV
     -
   * - MIM plates
     -
     -
     - -0.12 mV

The bleeder alone moves the quiet ties by 0.11 mV. The pull-down's drain
sits 10.3 mV below the gate pin at 1.07 mA. Outside the core, the drops
are estimated from the kit's sheet resistance (36 mOhm a square of
metal5, 56 mOhm of metal4). The vss strap is 7 squares of metal5 from the
core's pin to the macro's, 0.26 Ohm, so the bleeder lifts the core's vss
by 0.6 mV while it runs, and the gate's path of 12 squares of metal4 adds
0.7 mV to the pull-down's drop. The capacitor's plates reach its buses
through at most 151 mOhm on vout and 170 mOhm on vss (note "Strap
resistance of the output capacitor", joined at the middle of the edge as
the macro joins them).

6.5 Wiring between the leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator's rows simulate each leaf as its extraction. The wiring
between the leaves is the macro's flat extraction less the leaves' own
(``layout/wire_loads.py``), and ``circuit/boglet.sp`` keeps it as wire
loads: 51 fF from the gate to vss and 15 fF to vin, 267 fF from vout to
vss, 337 fF from vin to vss and 16 fF from vin to vout. fb and vref gain
under 2 fF. The macro's own row runs the load step on its flat extraction,
every pass finger included, once at ss_hot.

6.6 The pass array in the regulator's rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts each of the pass array's 320 fingers as a device, which
makes a load step or a dropout run about eight times slower. The
regulator's rows therefore simulate the pass as its extraction with the
fingers, which all join gate, vin and vout, merged into the schematic's
eight devices by ``layout/merge_pass.py``, keeping every extracted
capacitor and the drawn junctions. On the same circuits the merged and
the finger-by-finger netlists gave the same undershoot at ss_hot
(145.90 mV) and dropouts 0.44 mV apart at ss_cold, at 22 s against 176 s
of CPU for the load step (note "How the regulator simulates the drawn
pass array"). The pass array's own row and the macro's row simulate every
finger.

7. Model
--------

``model/boglet.va`` is a behavioural model of the whole regulator for
OpenVAF. It is continuous in time and holds one line for each physical
effect. The pass array's current is a smooth power law of its vsg with a
saturating vsd term, and the array has capacitances from the gate to vin
and to vout and from vout to vin. The gate sensor's tail is the floor plus
the pass current at the same vsg and vsd over the replica's ratio, and its
cascode's bias draws a share of the sensed current from vout. The input
pair's transconductance follows its tail through an inversion-coefficient
law. The mirror has a pole and a diode whose vsg rises with current, and
the output has a conductance to vin (the mirror's supply reference) and
one to vss, both in proportion to the tail. Cc1 from the gate to vout and
two current-buffer nodes carry the compensation. Each buffer node has its
own capacitance to vss, a diode and a common-gate device whose current
follows an inversion law of its idle current (a floor plus a share of the
sensed current), and conveys n/(1+n) of the node's current into the gate.
Cc2 feeds one node from vout and Cff the other from vin, and the buffers'
copies on the diode side reach the gate through the mirror. The
capacitances of the gate and fb nodes with the wiring's couplings between
fb, the gate and vout, the divider, the output capacitor and the boost's
detector capacitors on vout complete it.

The model leaves out the boost's pull-down and bleeder, which act only on
fast edges through thresholds, the start-up circuit and the reference's own
start, the reference's supply dependence, mismatch, noise and the pass
array's gate charge away from full load. It is fitted at full load and
describes the regulator's small-signal behaviour there. Away from full
load its operating point drifts, so it does not describe load regulation,
and it does not describe load steps or start-up either. Its small-signal
rejection is compared at each load below.

The command bench ``model`` (``python3 -m model``) runs at every corner of
the sign-off. It simulates the pass array, the extracted core, the divider
and the output capacitor at the regulator's closed-loop operating points
(10 uA, 100 uA, 1 mA and 10 mA), with every port held by a source and
metered, and reads their DC currents, a sweep of the gate and of vout, and
their admittances at 50 kHz. From these it fits the model's parameters and
compiles the model with OpenVAF. It then holds the model at the same
operating point and fails unless each conductive and capacitive part of
its pin admittances at 50 kHz lies within 10 % of the blocks' (the smallest
parts judged against a twentieth of the largest in their row), which
catches a sign slip in any coupling that matters. Last it runs the supply
rejection bench of the sign-off on the model and on the transistors, and
prints ``psr_model_db``, ``psr_transistor_db``, ``psr_error_db`` and
``pin_error_pct``. The model's operating point needs a .nodeset on vout,
gate and fb near the regulator's own, which the model bench takes from
the transistors.

.. include:: model_parameters.rst

The low-frequency rejection agrees within 1.3 dB (47.94 against 47.30 dB at
1 kHz and tt, 49.62 against 48.38 dB at ss_hot),
as the comparison below shows for tt and ss_hot.

.. image:: plots/model_psr.png

The command also prints the model's rejection at 50 kHz against the
transistors' at 10 uA, 100 uA and 1 mA (``psr_model_10u_db``,
``psr_transistor_10u_db``, ``psr_error_10u_db`` and the same at 100u, 1m
and 10m). The aim is 3 dB at each load, and the figures are given in
section 4.

Building Cff from one unit instead of four (the planted fault
``cff_one_unit``) moves the model's cff from 6.80 to 2.13 pF and its
rejection at 50 kHz and 1 mA from 35.88 to 23.60 dB at ss_hot, against
39.16 and 24.34 dB on the transistors (``signoff sim signoff/boglet.toml
model --corner ss_hot -D core_layout=`` on the schematic core, in a
patched copy and on f9902ca).

8. Verification
---------------

Six sign-off configurations are run by CI (``bash .ci/run``), which ends
in the verdict of ``signoff``; only SIGNOFF PASS is signed off.

- ``signoff/boglet_core.toml``, ``boglet_pass.toml``,
  ``boglet_divider.toml`` and ``boglet_cap.toml`` check each drawn leaf:
  DRC in Magic and KLayout, LVS in netgen, the extraction, and one row on
  that leaf alone in the whole regulator with the other leaves as
  schematics (the core's and the pass array's dropout, the output error,
  and the undershoot at ss_hot). Two pair drains swapped in the core's
  layout are caught by LVS.
- ``signoff/boglet_macro.toml`` checks the macro: DRC, LVS of its flat
  extraction against ``circuit/boglet_macro.sp``, its LEF, and the load
  step's undershoot at ss_hot on that extraction, every pass finger
  included.
- ``signoff/boglet.toml`` runs every row of the specification and the
  project's own rows at the four corners on the leaves' extractions (the
  pass array's fingers merged), 30-sample mismatch runs where matching
  matters, and three planted faults. Leaving out the sensor's cascode is
  caught by the sensor's ratio, leaving out the start-up injector by the
  reference's state after start-up, and building Cff from one unit by the
  rejection at 1 mA.

The CPU time of each row is listed in the following table, from the
sign-off run named in the introduction. Each run is one ngspice thread,
timed from its start to its log's last line. Rows that read the same runs
(function_typical and function, undershoot and settling, the start-up
rows) each count them.

.. include:: cpu_table.rst

The block benches were run at the crossings of the ranges and are recorded
in ``doc/crossings.rst``, the design review's findings in
``doc/design_review.rst``, and each design failure in ``doc/notes``.

9. Not verified
---------------

The following were not run or not checked.

- The extraction is capacitance only. The core's IR drops come from
  Magic's resistance extraction at tt and 10 mA, the drops on the
  macro's straps and the capacitor's series resistance from the kit's
  sheet resistance, and the pass array's gate resistance across its
  fingers is not extracted. Antenna and density rules were not run.
- Magic counts the metal4 over metal3 inside each MIM unit as wiring,
  which makes every MIM about 4 % larger. On the output capacitor that is
  8 of the 10.1 pF that its extraction adds, so the undershoot on the
  drawn capacitor reads about 1 mV low (142.6 mV against 143.5 mV with the
  schematic capacitor at ss_hot, the other leaves schematic, in the
  capacitor's own configuration before the divider was drawn;
  cap_undershoot reads 142.2 mV on 713b8ee).
- Mismatch runs cover the rows named above at ss_cold, ss_hot and ff_hot
  with 30 samples. The records hold no mismatch.
- Noise is an estimate from ``.noise`` and excludes the reference.
- The supply rejection and stability benches check vout at their operating
  point but not that the reference runs. The records' runs read its drop at
  46 to 64 mV at every corner.
- The stability bench breaks the loop at the divider's tap, so it sees
  the loops through Cc1 and Cc2 closed inside it. No bench breaks the
  loop through Cc2 alone. The load transients at every corner settle
  without ringing.
- The model is compared with the transistors at 50 kHz at the four loads
  in CI, and over frequency at tt and ss_hot in the curve above. It is not
  compared on load steps or on start-up.
- The peaks after the load edges have no limit. After the release they
  reach 1.737 V at ff_hot over mismatch, and after the rising edge
  1.666 V, above the aim of 1.65 V.
- The start-up bench on the 10 ms input ramp (``startup_slow``) runs its
  ramp at a 2 us step and holds 1 ns only over the last 20 us that its
  figures read, since the ramp has no feature shorter than tens of
  microseconds. A run with the ramp at 100 ns gave the same figures.
