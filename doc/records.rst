Records of rejection, regulation and noise
==========================================

Boglet's supply rejection over frequency, its load and line regulation and
its output noise are recorded here at the four corners of the
specification, on transistors, with the core extracted from its layout and
the pass array, divider and output capacitor as schematics. These are
records and not rows, so no limit applies to them and CI does not run
them. Every figure below comes from one run of

.. code-block:: sh

   make records

on revision d69aa4d (25 December 2026, no mismatch), which ended with
``records: 0 failed of 4 records and the plot``. Each record has its own
target (``make records-psr``, ``records-regulation``, ``records-noise`` and
``records-resistor-noise``), and every run of the 24 passed.

The configuration is ``bench/records.toml``, kept outside ``signoff/`` so
that CI does not run it. Its library and core are those of
``signoff/boglet.toml``, so ``make layout`` builds the GDS first and
signoff extracts the core for every run. Each run is one command of the
form

.. code-block:: sh

   signoff sim bench/records.toml psr --corner tt --samples 0 --at vdd=1.75 \
     --out build/records/psr/tt/1v75/run

and keeps that command, its log and its exit status in
``build/records/RECORD/CORNER/CASE``. A record's summary, with the revision
and any failure, is written to ``build/records/RECORD.txt`` and its logs to
``RECORD.log``. The tables below are the summaries' own tables
(``build/records/RECORD.rst``, written by ``meas/record_summary.py``),
copied in unchanged. Every measurement that reads a regulator run checks
that the run's ``cells.spice`` holds the extracted core, and fails
otherwise.

1. Corners
----------

The corners are typed out from ``signoff/boglet.limits.toml`` and are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - tt
     - tt
     - 27 C
     - 1.85 V
     - typical
   * - ss_cold
     - ss
     - -20 C
     - 1.75 V
     - high
   * - ss_hot
     - ss
     - 85 C
     - 1.75 V
     - high
   * - ff_hot
     - ff
     - 85 C
     - 1.95 V
     - low

2. Supply rejection
-------------------

The testbench ``bench/records/psr.sp`` is ``bench/psr.sp`` with its AC
sweep ending at 10 MHz (20 points a decade from 10 Hz) and the reference's
PTAT drop saved with the operating point. The input is driven through
0.5 Ohm, the load is 10 mA and the reference is 0.9 V behind 10 kOhm.
Rejection is -20 log10 of vout over vin, where vin is the regulator's own
input pin. Each corner runs at 1.75 V and at its own supply. At ss_cold
and ss_hot the two are the same case, and the two runs agree exactly.

The sweep is linearised about an operating point from ``op``. A failed
operating point can fall back to a transient one that leaves the beta
multiplier at zero current while the output still regulates, so the
measurement fails when the reference's drop is below 20 mV or vout is more
than 2 % from 1.5 V. Every run read 46 to 64 mV. The rejection at each
corner is listed in the following table, with its least value over
10 Hz to 10 MHz and the frequency of that value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - 10 Hz (dB)
     - 1 kHz (dB)
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - Least (dB)
     - At (MHz)
   * - tt
     - 1.75 V
     - 48.1
     - 48.1
     - 45.7
     - 29.5
     - 9.5
     - -2.1
     - -2.8
     - 6.31
   * - tt
     - 1.85 V
     - 50.9
     - 50.8
     - 47.3
     - 29.8
     - 9.8
     - -2.2
     - -2.9
     - 6.31
   * - ss_cold
     - 1.75 V
     - 46.9
     - 46.9
     - 44.9
     - 29.3
     - 9.3
     - -2.0
     - -2.8
     - 6.31
   * - ss_cold
     - 1.75 V
     - 46.9
     - 46.9
     - 44.9
     - 29.3
     - 9.3
     - -2.0
     - -2.8
     - 6.31
   * - ss_hot
     - 1.75 V
     - 49.0
     - 49.0
     - 45.3
     - 27.7
     - 7.8
     - -1.6
     - -2.6
     - 5.62
   * - ss_hot
     - 1.75 V
     - 49.0
     - 49.0
     - 45.3
     - 27.7
     - 7.8
     - -1.6
     - -2.6
     - 5.62
   * - ff_hot
     - 1.75 V
     - 49.8
     - 49.8
     - 46.5
     - 29.2
     - 9.3
     - -2.1
     - -2.7
     - 6.31
   * - ff_hot
     - 1.95 V
     - 54.1
     - 53.9
     - 48.1
     - 29.4
     - 9.4
     - -2.1
     - -2.8
     - 6.31

The rejection is flat at 47 to 54 dB up to about 10 kHz and then falls by
about 20 dB a decade. It passes 0 dB near 3 MHz at every corner, and from
there to 10 MHz the supply's ripple reaches the output amplified, by at
most 2.9 dB near 6 MHz. The curves at 1.75 V are drawn in
``doc/plots/psr.png`` (``make records-plot``, from ``doc/plots_records.py``).

.. image:: plots/psr.png

3. Load and line regulation
---------------------------

The testbench ``bench/records/regulation.sp`` runs one 1 ms transient a
corner (gear) in four plateaus: 1.75 V at 10 uA for 390 us, 10 mA for
90 us, then 1.95 V at 10 mA for 90 us and 10 uA for 390 us. Load and supply
move in 10 us edges. The long light-load plateaus are needed because the output settles
slowest there at the slow corners. An earlier 190 us plateau failed the
settling check at ss_cold and ss_hot.

Operating figures are taken from this transient and never from ``op``.
Each output is read at the end of its plateau, where it must have a slope
under 0.5 uV/us over the last 20 us and stay within 2e-5 of the reading,
and the reference's drop must be at least 20 mV. The supply is the source
ahead of the 0.5 Ohm. Load regulation is the output at 10 mA less the
output at 10 uA, so a negative value is an output that falls with load, and
its slope is taken over the 9.99 mA step. Line regulation is the output at
1.95 V less the output at 1.75 V over the 0.2 V step. A trial at tt with
reltol=1e-5, on a shorter version of this transient, gave readings within
0.1 uV of those at the default tolerance, so the default is kept. The
results at each corner are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Load, 1.75 V (mV)
     - Load, 1.75 V (mV/mA)
     - Load, 1.95 V (mV)
     - Load, 1.95 V (mV/mA)
     - Line, 10 uA (mV/V)
     - Line, 10 mA (mV/V)
   * - tt
     - 1.75 to 1.95 V
     - -1.063
     - -0.1064
     - -1.010
     - -0.1011
     - 2.69
     - 2.95
   * - ss_cold
     - 1.75 to 1.95 V
     - -0.906
     - -0.0907
     - -0.802
     - -0.0803
     - 2.74
     - 3.26
   * - ss_hot
     - 1.75 to 1.95 V
     - -1.710
     - -0.1711
     - -1.551
     - -0.1552
     - 1.72
     - 2.51
   * - ff_hot
     - 1.75 to 1.95 V
     - -1.223
     - -0.1224
     - -1.344
     - -0.1345
     - 3.05
     - 2.44

The output falls by 0.8 to 1.7 mV from 10 uA to 10 mA and rises by
1.7 to 3.3 mV/V with the input. The sixteen readings lie between 1.495 V
and 1.499 V.

4. Output noise
---------------

The testbench ``bench/records/noise.sp`` takes an operating point at
10 mA or 10 uA and runs ``.noise`` on vout against the input source, 50
points a decade from 10 Hz to 1 MHz, with a summary of every device's
share. The sparse solver is named in the deck because KLU breaks
``.noise``. The operating point is checked as in section 2.

The figures are an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so only the small-signal noise
about the operating point is found. The boost's detector is a
continuous-time circuit, so ``.noise`` applies to its linearised, idle
operating point. The bench's reference is 0.9 V behind 10 kOhm, a real
source impedance whose thermal noise is included. The noise of a real
reference is not included.

Densities are interpolated at 1, 10 and 100 kHz, and the power is
integrated with each segment of the sweep taken as a power law. The
integral over the whole sweep must agree with ngspice's ``onoise_total``
within 2 %, and the devices' powers must add up to the output's within
1 % at every frequency. The measurement fails when the resistors or the
transistors make no noise, when the output's rms to 100 kHz exceeds that
of the resistors alone by less than 1 %, or when rref's share at 1 kHz is
more than 10 % from 5/3 sqrt(4kTR) at the run's temperature. The output
noise at each corner and load is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - 1 kHz (nV/rtHz)
     - 10 kHz (nV/rtHz)
     - 100 kHz (nV/rtHz)
     - 10 Hz to 100 kHz (uV rms)
     - 10 Hz to 1 MHz (uV rms)
     - Transistors, to 100 kHz (%)
   * - tt
     - 10 mA
     - 134
     - 75
     - 69
     - 24.7
     - 69.4
     - 38
   * - tt
     - 10 uA
     - 269
     - 250
     - 115
     - 64.3
     - 68.9
     - 94
   * - ss_cold
     - 10 mA
     - 127
     - 70
     - 65
     - 23.3
     - 65.4
     - 36
   * - ss_cold
     - 10 uA
     - 259
     - 240
     - 82
     - 55.9
     - 58.5
     - 94
   * - ss_hot
     - 10 mA
     - 150
     - 87
     - 81
     - 28.5
     - 81.0
     - 37
   * - ss_hot
     - 10 uA
     - 323
     - 301
     - 102
     - 70.4
     - 73.5
     - 95
   * - ff_hot
     - 10 mA
     - 143
     - 80
     - 74
     - 26.3
     - 74.2
     - 41
   * - ff_hot
     - 10 uA
     - 279
     - 260
     - 156
     - 72.4
     - 80.5
     - 94

The shares of the main sources at 1 kHz are listed in the following
table. Core resistors are the reference's poly resistors in the core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - rref (nV/rtHz)
     - rref / (5/3) sqrt(4kTR)
     - Divider (nV/rtHz)
     - Core resistors (nV/rtHz)
     - Core transistors (nV/rtHz)
     - Pass array (nV/rtHz)
   * - tt
     - 10 mA
     - 21.4
     - 0.998
     - 57.6
     - 0.02
     - 119.5
     - 0.13
   * - tt
     - 10 uA
     - 21.4
     - 0.998
     - 57.5
     - 0.82
     - 261.9
     - 0.57
   * - ss_cold
     - 10 mA
     - 19.7
     - 0.997
     - 55.5
     - 0.02
     - 112.7
     - 0.10
   * - ss_cold
     - 10 uA
     - 19.7
     - 0.998
     - 55.5
     - 0.81
     - 252.6
     - 0.66
   * - ss_hot
     - 10 mA
     - 23.4
     - 0.998
     - 67.8
     - 0.03
     - 131.2
     - 0.09
   * - ss_hot
     - 10 uA
     - 23.4
     - 0.998
     - 67.8
     - 0.95
     - 315.4
     - 0.64
   * - ff_hot
     - 10 mA
     - 23.4
     - 0.999
     - 59.4
     - 0.04
     - 128.1
     - 0.15
   * - ff_hot
     - 10 uA
     - 23.4
     - 0.998
     - 59.3
     - 0.96
     - 272.1
     - 0.50

At 10 mA the output density at 100 kHz is 65 to 81 nV/rtHz. Most of it
is the divider's thermal noise (its 72 kOhm at the tap, through the gain
of 5/3) with rref's, and the rest is the core's transistors. At 1 kHz and
below the core's flicker noise dominates. In the tt runs' ``noise.dat``
the largest single shares at 1 kHz come from the error amplifier's eight
input devices, four on vref and four on fb. At 10 uA the transistors make
94 to 95 % of the power to 100 kHz. At 10 mA the density is still flat at
1 MHz, so the 10 Hz to 1 MHz figure is set by the floor and noise beyond
1 MHz is not counted.

5. Poly resistor noise
----------------------

The testbench ``bench/records/resistor_noise.sp`` holds a lone
sky130_fd_pr__res_high_po (w=1 l=184, the divider's unit) and a lone
sky130_fd_pr__res_high_po_0p69 (w=0.69 l=35, one segment of the core's
reference), each fed 1 uA so that the operating point gives its
resistance. One ``.noise`` run across both, from 1 kHz to 100 kHz, is
split by the per-device summary. The ratio of each resistor's noise power
to 4kTR at the run's temperature is taken at its worst point of the sweep,
and the check fails when a resistor is silent or the ratio lies outside
0.9 to 1.1. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - res_high_po (kOhm)
     - res_high_po (nV/rtHz)
     - res_high_po / 4kTR
     - res_high_po_0p69 (kOhm)
     - res_high_po_0p69 (nV/rtHz)
     - res_high_po_0p69 / 4kTR
   * - tt
     - 27 C
     - 60.15
     - 31.58
     - 1.000
     - 17.01
     - 16.79
     - 1.000
   * - ss_cold
     - -20 C
     - 66.30
     - 30.45
     - 1.000
     - 18.66
     - 16.15
     - 1.000
   * - ss_hot
     - 85 C
     - 69.99
     - 37.21
     - 1.000
     - 19.68
     - 19.73
     - 1.000
   * - ff_hot
     - 85 C
     - 53.57
     - 32.55
     - 1.000
     - 15.22
     - 17.35
     - 1.000

Both resistors make their thermal noise to within 0.1 % at every corner. The
kit's models give them no flicker noise (their ``1overf`` parts are zero),
so the poly resistors add only white noise to the regulator.

6. Not recorded
---------------

The records hold no mismatch (``--samples 0``) and no corner beyond the
four above. Supply rejection was run at 10 mA only. The noise figures
exclude the reference's own noise, and no noise was taken from a
transient.
