Time step of the transient benches
==================================

1. Step control
---------------

A 1 us load edge on the 198 pF output makes features a few ns wide. The
droop's trough after the 10 uA to 10 mA edge is about 6 ns wide, and a
20 ns step cap read the undershoot 16 mV low at ss_hot (177.2 mV against
193.6 mV). The transient benches therefore hold ngspice's step under 1 ns
through start-up, through each stimulus edge and its settling, and over
the stretch of record that each figure reads. Section 5 later removed the
windows where no figure is read.

ngspice has no windowed step cap. A PULSE source with a pulse count places
a breakpoint at each of its corners, and after a breakpoint ngspice restarts
at a tenth of its step and at most doubles it from there, so the step stays
below 0.53 times the corner spacing. The decks place corners every 1.8 ns
(``grid``), which holds the step below 0.96 ns, and run at their former cap
(``coarse``) outside the windows. Each window is one instance of the
subcircuit ``step_window``. A window costs about 2.4 steps per ns against
one for a uniform 1 ns cap, so windows pay only where they cover less than
about 40 % of the record.

The following table gives each deck's step control. CPU is the user and
system time of one ``signoff sim ... -j 1`` at the bench's binding corner
on the extracted core, which includes about 3 s for the core's extraction
and the model load. The former decks were run unchanged apart from the
analysis time line.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 10 10 12

   * - Bench
     - Under 1 ns
     - Elsewhere
     - CPU before
     - CPU after
     - Uniform 1 ns
   * - regulation
     - 0 to 14 us, 78 to 85, 128 to 135, 178 to 185, 228 to 230 us
     - 50 ns
     - 5.3 s
     - 49 s
     - about 120 s (steps)
   * - quiescent
     - 0 to 14 us, 148 to 150 us
     - 50 ns
     - 5.1 s
     - 22 s
     - about 80 s (steps)
   * - dropout
     - the whole run
     -
     - 4.2 s
     - 119 s
     - 119 s
   * - load_step
     - 0 to 14 us, 58 to 65, 69 to 76, 98 to 100 us
     - 20 ns
     - 6.2 s
     - 50 s
     - 56 s
   * - load_mid
     - 0 to 14 us, 28 to 35, 48 to 55, 68 to 75, 88 to 95, 118 to 120 us
     - 20 ns
     - 6.1 s
     - 59 s
     - 68 s
   * - startup
     - 0 to 50 us
     - 20 ns
     - 10.7 s
     - 69 s
     - about 160 s (steps)
   * - startup_slow
     - 10.18 to 10.2 ms
     - 2 us
     - 5.8 s
     - 34 s
     - not affordable

The uniform column was run for load_step and load_mid. The others are
estimated from the number of steps at about 0.5 ms each. Regulation and
startup run at three and two input voltages, and the figures above are
per run.

Start-up in startup_slow is the 10 ms input ramp, over which a 1 ns cap
would take ten million steps. The output and the reference follow the ramp
with no feature shorter than tens of microseconds, and the solver holds
its coarse cap through the reference's start at both corners. The ramp
therefore runs at 2 us, and only the last 20 us, which the figures read,
run under 1 ns. A run with the ramp at 100 ns gave the same figures to
every printed digit (ss_cold 0.26921 % and 46.469 mV, ff_hot 0.17113 % and
64.021 mV, ``--at coarse=100n``, 85 s).

2. Step guard
-------------

``meas.waveform.largest_step`` returns the largest step that overlaps any
of a list of windows, and raises ``DataError`` when one exceeds the cap. A
step within 0.1 % of the cap passes, because wrdata's printed times round a
step that ngspice held at 1 ns to a few fs above it. Each transient
measurement calls it after its figures are found, with a 1 ns cap over the
windows listed in the following table (since section 5, regulation and
dropout check their coarse step instead).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - Windows
     - Figures read there
   * - regulation
     - the whole record, at 50 ns
     - readings at the end of each plateau
   * - quiescent
     - 148 to 150 us
     - final reading and supply mean
   * - dropout
     - the whole record, at 20 ns
     - reading at 1.95 V and the falling input
   * - load_step
     - 58 to 65, 69 to 76, 98 to 100 us
     - readings, extremes and settling
   * - load_mid
     - 28 to 35, 48 to 55, 68 to 75, 88 to 95, 118 to 120 us
     - readings, extremes and settling
   * - startup
     - 0 to 25 us
     - settling and peak
   * - startup_slow
     - 10.18 to 10.2 ms
     - output error and reference

The windows of load_step and load_mid end 5 us after each edge starts.
Settling beyond 3 us fails its row whatever the step, and the extremes lie
within 1.3 us of the edge's start (the trough after the 10 mA edge at
100 ns, the peak after the release at 1.13 us, ss_hot).

3. Halving check
----------------

Each bench was run at its binding corner on the extracted core, once as
committed and once with every cap halved::

    signoff sim signoff/boglet.toml BENCH --corner CORNER --samples 0 -j 1
    signoff sim signoff/boglet.toml BENCH --corner CORNER --samples 0 -j 1 \
        --at grid=0.9n --at coarse=HALF

HALF is half of the deck's ``coarse`` (25n, 10n or 1u). Dropout was halved
with ``--at cap=0.5n``. The startup bench binds at ss_hot for its settling
and peak and at ss_cold for its reference, so it was checked at both. The
committed figures agree with the sign-off run below wherever it ran the same
corner, and the committed CPU at ss_cold is that run's analysis time. Each
figure must move by less than 2 mV, or 1 % for a settling time. The
following table gives both sets of figures and the CPU seconds of each run.
The former deck's figure is given where it was run.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 14 12

   * - Bench, corner, figure
     - Former deck
     - Committed
     - Halved
     - Moved
     - CPU
     - Verdict
   * - regulation, ff_hot 1.75 V, error
     -
     - 0.44294 %
     - 0.44294 %
     - 0
     - 49, 90 s
     - converged
   * - regulation, ff_hot 1.85 V, error
     -
     - 0.4204 %
     - 0.4204 %
     - 0
     - 49, 90 s
     - converged
   * - regulation, ff_hot 1.95 V, error
     - 0.39995 %
     - 0.39994 %
     - 0.39994 %
     - 0
     - 49, 90 s
     - converged
   * - regulation, ff_hot 1.75 V, reference gain
     -
     - 1.6632
     - 1.6632
     - 0
     -
     - converged
   * - quiescent, ff_hot, supply current
     -
     - 9.3382 uA
     - 9.3382 uA
     - 0
     - 22, 43 s
     - converged
   * - quiescent, ff_hot, output error
     -
     - 0.17123 %
     - 0.17123 %
     - 0
     -
     - converged
   * - dropout, ss_cold, dropout
     - 61.014 mV
     - 61.014 mV
     - 61.014 mV
     - 0
     - 119, 227 s
     - converged
   * - load_step, ss_hot, undershoot
     - 177.2 mV
     - 193.65 mV
     - 193.96 mV
     - 0.31 mV
     - 50, 90 s
     - converged
   * - load_step, ss_hot, overshoot
     - 229.96 mV
     - 227.81 mV
     - 227.82 mV
     - 0.01 mV
     -
     - converged
   * - load_step, ss_hot, settling
     - 1.9981 us
     - 1.9899 us
     - 1.9900 us
     - 0.01 %
     -
     - converged
   * - load_mid, ss_hot, undershoot
     - 117.85 mV
     - 123.19 mV
     - 123.23 mV
     - 0.04 mV
     - 59, 110 s
     - converged
   * - load_mid, ss_hot, settling
     - 2.6452 us
     - 2.6360 us
     - 2.6362 us
     - 0.01 %
     -
     - converged
   * - load_mid, ss_hot, dip
     - 6.790 mV
     - 6.929 mV
     - 6.940 mV
     - 0.01 mV
     -
     - converged
   * - startup, ss_hot, settling
     - 9.8625 us
     - 9.8591 us
     - 9.8590 us
     - 0.001 %
     - 69, 136 s
     - converged
   * - startup, ss_hot, peak
     - 1.6002 V
     - 1.6003 V
     - 1.6003 V
     - 0
     -
     - converged
   * - startup, ss_hot, reference
     -
     - 59.794 mV
     - 59.794 mV
     - 0
     -
     - converged
   * - startup, ss_cold, reference
     -
     - 46.419 mV
     - 46.419 mV
     - 0
     - 67, 136 s
     - converged
   * - startup, ss_cold, settling
     -
     - 9.5814 us
     - 9.5814 us
     - 0
     -
     - converged
   * - startup, ss_cold, peak
     -
     - 1.5594 V
     - 1.5594 V
     - 0
     -
     - converged
   * - startup_slow, ss_cold, error
     -
     - 0.26921 %
     - 0.26921 %
     - 0
     - 34, 63 s
     - converged
   * - startup_slow, ss_cold, reference
     -
     - 46.469 mV
     - 46.469 mV
     - 0
     -
     - converged
   * - startup_slow, ff_hot, error
     -
     - 0.17113 %
     - 0.17113 %
     - 0
     - 34, 63 s
     - converged
   * - startup_slow, ff_hot, reference
     -
     - 64.021 mV
     - 64.021 mV
     - 0
     -
     - converged

Every bench converged. Only the benches with load edges moved from their
former decks: the undershoot by 16.5 mV in load_step and 5.3 mV in
load_mid. With the converged deck the load-step mismatch row reads 209.1 mV
at ss_hot sample 7, and five of its 60 samples lie above the 200 mV limit
(the sign-off run below), against 190.0 mV with the former deck.

4. Cost in the sign-off
-----------------------

The run ``signoff run signoff/boglet.toml --only spec -j 2`` on 7ea85f7,
with the core extracted, took 9416 s of CPU and 4715 s of wall time. The
following table sums ngspice's analysis time over each bench's runs in that
run's folders. ngspice 45 as installed prints elapsed time only. The load
average stayed under four on the eight cores while it ran, so these sums
stand for CPU time. The former column multiplies the former decks' analysis
time at the binding corner by the same number of runs.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20

   * - Bench
     - Runs
     - Analysis time
     - Former decks
   * - regulation
     - 102
     - 4669 s
     - about 230 s
   * - load_step
     - 64
     - 2404 s
     - about 180 s
   * - quiescent
     - 31
     - 674 s
     - about 45 s
   * - startup
     - 8
     - 527 s
     - about 60 s
   * - dropout
     - 4
     - 459 s
     - about 5 s
   * - load_mid
     - 4
     - 230 s
     - about 12 s
   * - startup_slow
     - 2
     - 62 s
     - about 5 s

The mismatch rows carry most of it, with 90 regulation runs at ss_cold and
60 load-step runs at ss_hot and ff_hot.


Block and record benches
------------------------

The block benches at the crossings and the regulation record are outside
the sign-off and keep their coarse steps: 10 ns for the boost bench, 2 us
for the two start-up benches on their slow input ramps, 100 ns for the
regulation record. Each was run once as committed and once with its cap
halved, at the crossing or corner named below, on the circuits of 7a99ae1
(``signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0``,
and ``signoff sim bench/records.toml regulation --corner ss_hot --samples
0`` on the extracted core). The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench, where
     - Figure
     - As committed
     - Halved
   * - boost, slow_cold
     - pull-down peak, bleeder peak, bleeder decay
     - 9.0418 uA, 1997.8 uA, 4.4019 us
     - 9.044 uA, 1998.1 uA, 4.4039 us
   * - boost, fast_hot_low
     - pull-down peak, bleeder peak, bleeder decay
     - 1.5017 uA, 309.96 uA, 2.8916 us
     - 1.5019 uA, 309.97 uA, 2.889 us
   * - startup, slow_cold
     - reference, start voltage, start time
     - 0.42425 uA, 1.3477 V, 770.13 us
     - the same to the printed digit
   * - startup_off, fast_hot_low
     - reference, start voltage, start time
     - 0.69378 uA, 1.1545 V, 659.72 us
     - the same to the printed digit
   * - regulation record, ss_hot
     - load regulation at 1.75 V, line regulation at 10 mA
     - -1.6933 mV, 2.5114 mV/V
     - the same to the printed digit

No figure moved by more than 0.1 %, so these benches keep their caps.

5. Windows trimmed for CPU
--------------------------

CI must finish within 30 minutes on 8 cores once the pass array, divider
and capacitor are drawn, and it took 45.7 minutes (320 CPU-minutes) on
0868179. Most of the windows above held the step at 1 ns where no figure
is read: start-up in every bench but startup, and the settled plateaus of
regulation. The benches whose figures are settled readings now run at
their coarse step throughout, with the guard at that step over the whole
record (regulation 50 ns, dropout 20 ns). load_step, load_mid and
quiescent keep their windows over the edges and readings and lose the
start-up window. startup keeps 1 ns up to 25 us, which holds the rise, the
peak and the settling, and reads the reference at 40 to 50 us at 20 ns.

Each changed deck was run at one corner as committed, and once more with
its coarse step halved, on the extracted core of 0868179 (runs in
/work/scratch15/runs on this machine, ``signoff sim signoff/boglet.toml
BENCH --corner CORNER --samples 0``, three helpers' runs sharing the
cores, so CPU seconds read high by up to a third). The former figures are
those of the sign-off run on 0868179.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench, corner, figure
     - Former deck
     - Trimmed
     - Halved
     - CPU former
     - CPU trimmed
   * - regulation, ss_cold, error at 1.75 / 1.85 / 1.95 V
     - 0.44573 / 0.41766 / 0.39302 %
     - the same
     - the same
     - 78 s
     - 4.2 to 5.1 s
   * - quiescent, ff_hot, supply current
     - 13.742 uA
     - 13.742 uA
     - 13.742 uA
     - 29 s
     - 6.0 s
   * - dropout, ss_cold
     - 88.885 mV
     - 88.885 mV
     - 88.885 mV
     - 187 s
     - 8.3 s
   * - load_step, ss_hot, undershoot and settling
     - 154.43 mV, 1.9916 us
     - the same
     - the same
     - 54 s
     - 30 s
   * - load_mid, ss_hot, undershoot and settling
     - 92.196 mV, 2.7205 us
     - 92.196 mV, 2.7205 us
     - 92.195 mV, 2.7205 us
     - 82 s
     - 57 s
   * - startup, ss_hot, settling, peak and reference
     - 9.9395 us, 1.6171 V, 59.794 mV
     - the same
     - the same
     - 98 s
     - 68 s

The 10 uA reading of regulation moved from 0.12159 % to 0.12158 % when
its start-up window went, and the 1.95 V reading by 1e-5 % when the step
was halved. No other printed digit moved.

The four decks outside the sign-off were halved once more on the circuits
of 1d0b2b7 (core schematic for the block benches; the records' regulation
bench with the core extracted and the pass array, divider and capacitor as
schematics), each at one corner as committed and halved, ``signoff sim
bench/crossings.toml`` or ``bench/records.toml ... --samples 0``:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - As committed
     - Halved
   * - boost (10 ns to 5 ns), slow_cold
     - pull-down peak, bleeder peak, bleeder decay
     - 9.0414 uA, 1997.9 uA, 4.4019 us
     - 9.0435 uA, 1998.1 uA, 4.4039 us
   * - startup (2 us to 1 us), slow_cold
     - reference, start voltage, start time
     - 0.42425 uA, 1.3477 V, 770.13 us
     - the same to the printed digit
   * - startup_off (2 us to 1 us), fast_hot_low
     - reference, start voltage, start time
     - 0.69378 uA, 1.1545 V, 659.72 us
     - the same to the printed digit
   * - regulation record (100 ns to 50 ns), ss_hot
     - load regulation at 1.75 V, line regulation at 10 mA
     - -4.9282 mV, 2.735 mV/V
     - the same to the printed digit

Every figure moved by less than 0.1 %, so the caps stay.

6. Edges from the settled idle state
------------------------------------

load_step and load_mid apply their first edge, and quiescent takes its
reading, 1 ms after the input ramp, so that the boost's hold node is back
at idle (the note on the release edge from a long idle). Start-up and the
idle carry no figure and run at a 250 ns cap. The 1 ns windows moved with
the edges and keep their spans: 1058 to 1065, 1069 to 1076 and 1098 to
1100 us in load_step, 1028 to 1035, 1048 to 1055, 1068 to 1075, 1088 to
1095 and 1118 to 1120 us in load_mid, and 1098 to 1100 us in quiescent.

Each deck was run at one corner as committed (the sign-off run ``make
signoff`` on 713b8ee) and once with both caps halved (``--at grid=0.9n
--at coarse=125n``), and load_step once more with the idle at the former
20 ns cap (``--at coarse=20n``), each with ``signoff sim
signoff/boglet.toml BENCH --corner CORNER --samples 0`` on 713b8ee with
every leaf extracted. The figures are listed in the following table, with
ngspice's analysis time of each run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench, corner, figure
     - Committed
     - Halved
     - Idle at 20 ns
   * - load_step, ss_hot, undershoot
     - 157.12 mV
     - 157.24 mV
     - 157.12 mV
   * - load_step, ss_hot, settling
     - 2.1075 us
     - 2.1073 us
     - 2.1075 us
   * - load_step, ss_hot, peaks after the rise and the release
     - 1.6465, 1.7244 V
     - 1.6468, 1.7244 V
     - 1.6465, 1.7244 V
   * - load_step, ss_hot, analysis time
     - 50 s
     - 93 s
     - 84 s
   * - load_mid, ss_hot, undershoot
     - 88.507 mV
     - 88.518 mV
     -
   * - load_mid, ss_hot, settling and dip
     - 2.6806 us, 1.1523 mV
     - 2.6806 us, 1.1523 mV
     -
   * - load_mid, ss_hot, analysis time
     - 87 s
     - 166 s
     -
   * - quiescent, ff_hot, supply current
     - 18.116 uA
     - 18.116 uA
     -
   * - quiescent, ff_hot, analysis time
     - 12 s
     - 20 s
     -

Halving moved the undershoot by 0.12 mV and no other figure by more than
0.02 %, and the idle at 20 ns moved no printed digit, so the caps stay.
The committed times come from the sign-off run, which loaded all eight
cores, and the others from runs of up to five at once.

The four decks outside the sign-off were halved once more on the circuits
of 713b8ee, with the keep-alive. The block benches ran on the schematic,
the records' regulation bench with every leaf extracted. Each ran at one
corner as committed and once with its cap halved in a scratch copy,
``signoff sim bench/crossings.toml`` or ``bench/records.toml ...
--samples 0``. The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - As committed
     - Halved
   * - boost (10 ns to 5 ns), slow_cold
     - pull-down peak, bleeder peak, bleeder decay
     - 8.7504 uA, 2136.8 uA, 4.3092 us
     - 8.7527 uA, 2136.9 uA, 4.3114 us
   * - startup (2 us to 1 us), slow_cold
     - reference, start voltage, start time
     - 0.42425 uA, 1.3477 V, 770.13 us
     - the same to the printed digit
   * - startup_off (2 us to 1 us), fast_hot_low
     - reference, start voltage, start time
     - 0.69378 uA, 1.1545 V, 659.72 us
     - the same to the printed digit
   * - regulation record (100 ns to 50 ns), ss_hot
     - load regulation at 1.75 V, line regulation at 10 uA and 10 mA
     - -4.6573 mV, 1.6719 and 2.7328 mV/V
     - -4.6573 mV, 1.6722 and 2.7328 mV/V

Every figure moved by less than 0.1 %, so the caps stay. The regulation
record's load regulation at ss_hot reads -4.66 mV here, against -4.93 mV
in the records of b874dbf that the datasheet quotes; the records were not
rerun.
