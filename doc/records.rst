Records of rejection, regulation and noise
==========================================

Boglet's supply rejection over frequency, its load and line regulation and
its output noise are recorded here at the four corners of the
specification, on transistors, with the core extracted from its layout and
the pass array, divider and output capacitor as schematics. These are
records and not rows, so no limit applies to them and CI does not run
them. Every figure below comes from the four record targets, run one
after another on revision b874dbf (25 December 2026, no mismatch):

.. code-block:: sh

   make records-psr records-noise records-resistor-noise records-regulation
   make records-plot

Each ended with no failed run (``psr: 0 of 20 runs failed``, ``noise: 0
of 8``, ``resistor_noise: 0 of 4`` and ``regulation: 0 of 4``). ``make
records`` runs the same targets and the plot in one command.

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
0.5 Ohm and the reference is 0.9 V behind 10 kOhm. Rejection is
-20 log10 of vout over vin, where vin is the regulator's own input pin.
Each corner runs at 1.75 V with loads of 10 uA, 100 uA, 1 mA and 10 mA,
and at 10 mA at its own supply. At ss_cold and ss_hot the case at 10 mA
and the corner's own supply are the same, and the two runs agree exactly.

The sweep is linearised about an operating point from ``op``. A failed
operating point can fall back to a transient one that leaves the beta
multiplier at zero current while the output still regulates, so the
measurement fails when the reference's drop is below 20 mV or vout is more
than 2 % from 1.5 V. Every run read 46 to 64 mV, with vout from 1.4933 to
1.5024 V. The rejection at each corner and load is listed in the
following table, with its least value over 10 Hz to 10 MHz and the
frequency of that value. These runs, on revision b874dbf with the current-buffer compensation,
replace those on revision d69aa4d.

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
     - 10 mA, 1.75 V
     - 47.3
     - 47.3
     - 47.3
     - 46.7
     - 18.3
     - -3.7
     - -3.9
     - 8.91
   * - tt
     - 1.85 V
     - 50.0
     - 50.0
     - 50.0
     - 49.8
     - 18.8
     - -3.9
     - -4.0
     - 8.91
   * - tt
     - 10 uA, 1.75 V
     - 49.8
     - 49.7
     - 42.7
     - 12.6
     - 16.4
     - 35.1
     - 5.3
     - 0.22
   * - tt
     - 100 uA, 1.75 V
     - 47.6
     - 47.5
     - 44.0
     - 17.5
     - 1.4
     - 20.8
     - 0.2
     - 0.71
   * - tt
     - 1 mA, 1.75 V
     - 47.5
     - 47.5
     - 47.2
     - 31.0
     - 2.5
     - 3.0
     - -2.0
     - 2.82
   * - ss_cold
     - 10 mA, 1.75 V
     - 45.4
     - 45.4
     - 45.4
     - 46.4
     - 17.3
     - -3.7
     - -4.0
     - 7.94
   * - ss_cold
     - 1.75 V
     - 45.4
     - 45.4
     - 45.4
     - 46.4
     - 17.3
     - -3.7
     - -4.0
     - 7.94
   * - ss_cold
     - 10 uA, 1.75 V
     - 49.9
     - 49.8
     - 43.0
     - 10.0
     - 16.8
     - 35.6
     - 4.5
     - 0.20
   * - ss_cold
     - 100 uA, 1.75 V
     - 47.4
     - 47.4
     - 44.8
     - 14.9
     - 1.3
     - 20.5
     - -0.1
     - 0.63
   * - ss_cold
     - 1 mA, 1.75 V
     - 46.8
     - 46.8
     - 46.9
     - 29.5
     - 1.9
     - 2.8
     - -2.0
     - 2.82
   * - ss_hot
     - 10 mA, 1.75 V
     - 48.4
     - 48.4
     - 48.4
     - 47.0
     - 14.9
     - -3.1
     - -3.7
     - 7.08
   * - ss_hot
     - 1.75 V
     - 48.4
     - 48.4
     - 48.4
     - 47.0
     - 14.9
     - -3.1
     - -3.7
     - 7.08
   * - ss_hot
     - 10 uA, 1.75 V
     - 54.4
     - 54.0
     - 42.9
     - 9.4
     - 17.4
     - 36.0
     - 4.8
     - 0.18
   * - ss_hot
     - 100 uA, 1.75 V
     - 50.7
     - 50.6
     - 44.8
     - 14.0
     - 2.7
     - 22.4
     - 0.2
     - 0.56
   * - ss_hot
     - 1 mA, 1.75 V
     - 49.9
     - 49.9
     - 49.4
     - 27.2
     - 1.0
     - 4.7
     - -1.9
     - 2.51
   * - ff_hot
     - 10 mA, 1.75 V
     - 49.1
     - 49.1
     - 49.0
     - 45.6
     - 18.5
     - -3.6
     - -3.7
     - 8.91
   * - ff_hot
     - 1.95 V
     - 53.0
     - 53.0
     - 53.0
     - 49.2
     - 19.0
     - -3.7
     - -3.8
     - 8.91
   * - ff_hot
     - 10 uA, 1.75 V
     - 47.1
     - 47.0
     - 41.5
     - 15.5
     - 15.3
     - 34.1
     - 5.8
     - 0.25
   * - ff_hot
     - 100 uA, 1.75 V
     - 46.8
     - 46.7
     - 42.6
     - 19.6
     - 1.4
     - 20.8
     - 0.6
     - 0.71
   * - ff_hot
     - 1 mA, 1.75 V
     - 48.1
     - 48.1
     - 47.1
     - 30.8
     - 2.9
     - 3.2
     - -2.0
     - 3.16

The rejection is flat at 45 to 54 dB up to the loop's corner, 3 dB down
at 3.5 to 6.3 kHz at 10 uA, 20 to 40 kHz at 1 mA and 100 to 250 kHz at
10 mA, and then falls by about 20 dB a decade. The corner moves out with
the load because the amplifier's tail and the buffers' idle current follow
the sensed current. At 10 mA the rejection passes 0 dB at 4.0 to 5.0 MHz
and raises the supply's ripple by at most 4.0 dB near 8 MHz. At light load
it has a notch where the loop has no gain left and the output capacitor
does not yet short the ripple, 4.5 to 5.8 dB near 200 kHz at 10 uA and
-0.1 to 0.6 dB near 600 kHz at 100 uA. At 1 mA it passes 0 dB at 1.3 to
1.6 MHz and raises the ripple by up to 2.0 dB near 3 MHz. The curves are drawn in ``doc/plots/psr.png``
(``make records-plot``, from ``doc/plots_records.py``).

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
0.1 uV of those at the default tolerance, so the default is kept. Halving
the step cap from 100 ns to 50 ns at ss_hot, in a copy of revision
45896ed (``signoff sim bench/records.toml regulation --corner ss_hot
--samples 0``), printed the same figures to their last digit. The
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
     - -3.198
     - -0.3201
     - -3.131
     - -0.3134
     - 2.92
     - 3.25
   * - ss_cold
     - 1.75 to 1.95 V
     - -2.664
     - -0.2667
     - -2.489
     - -0.2491
     - 2.83
     - 3.71
   * - ss_hot
     - 1.75 to 1.95 V
     - -4.926
     - -0.4931
     - -4.723
     - -0.4727
     - 1.72
     - 2.74
   * - ff_hot
     - 1.75 to 1.95 V
     - -4.456
     - -0.4461
     - -4.757
     - -0.4762
     - 4.20
     - 2.70

The output falls by 2.5 to 4.9 mV from 10 uA to 10 mA and rises by
1.7 to 4.2 mV/V with the input. The sixteen readings lie between 1.4953 V
and 1.5028 V. Against the runs on revision d69aa4d, load regulation is
three to four times as steep. The amplifier's systematic offset moves with
its tail and the buffers' current, from about -0.8 mV at fb at the light
tail to -1.8 to -2.8 mV at the full one (the crossings' record of the
amplifier with the current buffers), which is 1.7 to 3.3 mV at vout.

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
     - 137
     - 76
     - 70
     - 25.1
     - 70.0
     - 40
   * - tt
     - 10 uA
     - 228
     - 193
     - 209
     - 63.4
     - 98.7
     - 90
   * - ss_cold
     - 10 mA
     - 129
     - 71
     - 66
     - 23.6
     - 65.5
     - 38
   * - ss_cold
     - 10 uA
     - 218
     - 183
     - 187
     - 59.2
     - 84.6
     - 90
   * - ss_hot
     - 10 mA
     - 152
     - 88
     - 82
     - 28.8
     - 81.1
     - 38
   * - ss_hot
     - 10 uA
     - 271
     - 234
     - 240
     - 76.1
     - 105.4
     - 91
   * - ff_hot
     - 10 mA
     - 147
     - 81
     - 75
     - 26.9
     - 75.3
     - 44
   * - ff_hot
     - 10 uA
     - 239
     - 202
     - 219
     - 66.2
     - 113.5
     - 90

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
     - 0.15
     - 122.6
     - 0.16
   * - tt
     - 10 uA
     - 21.4
     - 0.998
     - 57.5
     - 1.77
     - 220.0
     - 0.57
   * - ss_cold
     - 10 mA
     - 19.6
     - 0.997
     - 55.5
     - 0.11
     - 115.3
     - 0.12
   * - ss_cold
     - 10 uA
     - 19.7
     - 0.998
     - 55.5
     - 1.73
     - 209.4
     - 0.58
   * - ss_hot
     - 10 mA
     - 23.4
     - 0.997
     - 67.8
     - 0.17
     - 134.2
     - 0.11
   * - ss_hot
     - 10 uA
     - 23.4
     - 0.998
     - 67.8
     - 2.10
     - 261.5
     - 0.58
   * - ff_hot
     - 10 mA
     - 23.4
     - 0.999
     - 59.4
     - 0.21
     - 132.0
     - 0.18
   * - ff_hot
     - 10 uA
     - 23.3
     - 0.996
     - 59.2
     - 2.17
     - 229.9
     - 0.70

At 10 mA the output density at 100 kHz is 66 to 82 nV/rtHz. Most of it
is the divider's thermal noise (its 72 kOhm at the tap, through the gain
of 5/3) with rref's, and the rest is the core's transistors. At 1 kHz and
below the core's flicker noise dominates. At 10 uA the transistors make
90 to 91 % of the power to 100 kHz, and the output carries 59 to 76 uV rms
from 10 Hz to 100 kHz. At 10 mA the density is still flat at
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
four above. The noise figures
exclude the reference's own noise, and no noise was taken from a
transient.
