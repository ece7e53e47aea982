Model disagreed with the transistors
====================================

**Seen.** The model's first operating point failed to converge at tt, with
gmin and source stepping both failing, while ss_cold and ss_hot converged.
Once it converged, its supply rejection at 50 kHz read 32.39 dB at ss_hot
against 33.60 dB on the transistors, and 53 dB against 49 dB at 1 kHz
(``python3 -m model`` on the run folder of ``signoff sim
signoff/boglet.toml model --corner ss_hot``, extracted core).

**Cause.** From an all-zero start the pass law gives about 0.1 A, and the
amplifier's microamperes cannot pull the gate up from there. For the
agreement, the block admittances at 50 kHz were put together by hand into
the regulator's node equations, which reproduced the transistors' 33.63 dB
and so showed which block row was wrong. Three effects were missing or
counted twice.

- The fb wire couples 60 fF from the gate, which swings slightly more than
  vin at 50 kHz, into the divider's tap.
- A tail change at a fixed input moves the output current by about 2 % of
  itself, because the mirror diode's vsg rises with current. The first fit
  took this share from the gate pin's conductances and then added the
  offset's own share on top. The same rising vsg lowers the measured
  transconductance by about 2.5 %.
- The gate has a conductance to vss of about a third of its total at full
  load, so the rejection at low frequency read 5 dB high without it.

At ff_hot the bench first failed before any fit, because its gate sweep
began at a vsg of 0.3 V, where the fast pass array already leaks more
than the 10 uA at which the sensor is read.

**Fix.** The gate sweep starts at a vsg of 0 V. The model brings the gate
and fb out as pins, and its deck starts
the operating point from the transistors' (``.nodeset``). The fb-to-gate
coupling is a model line, fitted from the core's fb pin. The amplifier's
Early voltages, the mirror's beta and the pair's specific current are now
solved together from the gate pin's conductances to the gate, vout and vin
and the transconductance at full load, with a copy of the model's
amplifier equations in the fit. The pass law is matched to the measured
current, transconductance and output conductance at the operating point.
A review found that a sign slip in a small coupling could hide inside the
3 dB of the row, so the bench now also holds the compiled model at the
operating point and fails unless its pin admittances match the blocks'
within 10 %. That check showed a 5 fF coupling from vout into fb, now a
model line too, and Cc no longer counts the sensor's lagged share twice.
The model now agrees within 0.04 dB at 50 kHz and 0.01 dB at 1 kHz at
every corner.

Current-buffer compensation
---------------------------

**Design.** The single Miller capacitor became three paths: Cc1 from the
gate to vout, Cc2 from vout into the loop buffer and Cff from vin into the
supply buffer. Each buffer is a node with a diode to vss and a common-gate
device from the gate, so it conveys n/(1 + n) of its node's current into
the gate, n being the slope factor. Both idle at a floor plus a share of
the sensed current, and a copy of each on the diode side carries the same
idle current through the mirror. The model writes each device as a
weak-to-strong inversion law of that idle current, gives each node its own
capacitance to vss, and raises the tail floor to 0.5 uA.

**Fit.** Cc1 is read at 10 MHz and 10 uA, where both buffers pass only a
real current. A sweep of vout at each load gives the loop buffer's
conveyed capacitance and time constant, and a sweep of vin at 10 uA those
of the supply buffer, up to 500 kHz because the mirror's pole lies above.
The buffers' share of the sensed current comes from the slope of the
core's supply current between 1 mA and 10 mA, which counts it six times.
Their floor, specific current and node capacitance then follow from the
four time constants, within 1.2 %. The gate's own capacitance, its
coupling to vin, the detectors' capacitance on vout and a charge that
vout supplies per volt of vsg are no longer computed by hand. They are
what the blocks show at 10 mA beyond the compiled model with those four
set to zero.

**Trouble.** Three problems were seen on the way.

- A smooth clamp of the sensed current, sqrt(x² + ε) in the buffer's idle
  current, gave the compiled model a gate conductance from vin of 92 uS
  in AC against 3.6 uS from a DC sweep of the same model. The clamp is now
  max(x, 0), and both agree.
- The fitted node capacitance is 0.7 to 2.6 pF above Cc2, because the
  measured time constant also holds the lag of the buffers' shared bias
  node. With instant copies on the diode side, a change of the sensed
  current reached the gate's two sides at different times, and the
  model's admittance from vout into the gate was 11.4 % above the
  blocks' at ff_hot. Each copy now has its buffer's whole node
  capacitance, and the worst pin error is 4.2 %.
- At ff_hot the supply buffer's node fits below Cff (c_buf2 is -0.78 pF).
  Its time constant at 10 uA (391 ns) times the conductance that the loop
  buffer's law gives there is 4.55 pF, less than the 5.33 pF of Cff, so
  the two buffers do not follow one law exactly at that corner. The
  node's total capacitance is checked instead and stays positive.

**Result.** The model's rejection at 50 kHz and 1.75 V against the
transistors' is listed in the following table (``signoff sim
signoff/boglet.toml model --corner C --samples 0 -D core_layout=`` on
0b7da22, core schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 uA
     - 100 uA
     - 1 mA
     - 10 mA
     - Pin error
   * - tt
     - 24.60 / 25.11
     - 27.90 / 29.32
     - 39.32 / 40.73
     - 45.58 / 45.43
     - 2.9 %
   * - ss_cold
     - 21.84 / 22.19
     - 25.86 / 27.23
     - 39.57 / 41.65
     - 40.90 / 40.79
     - 4.2 %
   * - ss_hot
     - 20.83 / 21.67
     - 24.54 / 26.36
     - 37.14 / 40.26
     - 46.57 / 46.32
     - 2.3 %
   * - ff_hot
     - 26.54 / 27.02
     - 29.05 / 29.91
     - 38.21 / 39.13
     - 47.19 / 47.02
     - 3.6 %

Each cell gives the model's figure and the transistors' in dB. The row
model_psr (10 mA) agrees within 0.25 dB at every corner. Below full load
the model reads low, by up to 3.13 dB at 1 mA and ss_hot, which misses
the 3 dB aimed at. The coupling from vin into the gate is fitted at 10 mA
only. At 1 mA and tt the model's core shows -1.28 pF there against
-0.34 pF in the blocks, so a part of that coupling that follows the
sensed current is not yet in the model's equations.

Buffers at a sixteenth share
----------------------------

**Seen.** With the buffers' share of the sensed current cut from a
quarter to a sixteenth (the note on the start-up peak with the current
buffers), the model bench stopped at every corner with ``c_buf fits to
-1.00743e-12, below zero`` (ss_hot, schematic core, on b874dbf). The same
run showed that the bench's rejection at the lighter loads read a deck,
``bench/psr_load.sp``, that no longer existed, because the rejection
bench had taken a load parameter on the same branch.

**Cause.** The buffers' idle current now spans only 0.11 to 1.2 uA over
the four loads. Over that decade the law's node capacitance trades against
its specific current, and the fit put it at 2.83 pF, below the 3.84 pF of
Cc2 that the conveyed current gives. The share branch (xp4) also carries
twice the part that xp5 gives the stack, so counting six equal branches
read the share as 0.075 instead of 0.0625. The Cc2 of 3.84 pF that the
conveyed current gives is itself above the 3.0 pF of two nominal MIM
units, so the conveyed fraction n/(1+n), taken from the input pair's
slope, reads low at this share. The bound below keeps the fit physical
but does not mend that estimate.

**Fix.** The law's capacitance is Cc2 plus a fitted part that cannot go
below zero, the share is read over five branches and a share branch of
twice their part (``SHARE_BRANCH``, and ``share_branch`` in the model),
and the rejection at each load runs the sign-off's own bench with the
load's ``.param iload`` placed last. The sign-off run on f9902ca, with the
core extracted, gave the following rejection at 50 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 uA
     - 100 uA
     - 1 mA
     - 10 mA
     - Pin error
   * - tt
     - 23.26 / 23.69
     - 26.28 / 27.54
     - 38.29 / 40.22
     - 47.80 / 47.22
     - 4.0 %
   * - ss_cold
     - 20.39 / 20.82
     - 23.92 / 25.25
     - 38.29 / 40.57
     - 46.36 / 45.73
     - 4.2 %
   * - ss_hot
     - 19.10 / 20.17
     - 22.41 / 24.12
     - 34.84 / 38.09
     - 49.35 / 48.28
     - 3.5 %
   * - ff_hot
     - 25.37 / 25.74
     - 27.79 / 28.54
     - 37.39 / 38.54
     - 48.54 / 48.02
     - 4.9 %

Each cell gives the model's figure and the transistors' in dB. The row
model_psr (10 mA) agrees within 1.07 dB at every corner. At 1 mA and
ss_hot the model reads 3.25 dB low, which still misses the 3 dB aimed at,
for the reason given above.
