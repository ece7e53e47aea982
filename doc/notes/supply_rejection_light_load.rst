Supply rejection at light load
==============================

**Seen.** With AC on vin at 1.75 V, 50 kHz, tt, the released regulator
(cec3fc7, schematic core) rejected 0.9 dB at 10 uA, 6.0 dB at 100 uA,
19.6 dB at 1 mA and 35.5 dB at 10 mA (``signoff sim signoff/boglet.toml
psr --corner tt --samples 0 -D core_layout= --at vdd=1.75 --at
iload=LOAD``).

**Cause.** The 4.5 pF Miller capacitor held the gate to vout at 50 kHz,
so the pass's Vsg carried the ripple, and at light load the loop had no
gain left there to remove it.

**Fix.** The compensation is split three ways. Cc1 (3 pF) stays from the
gate to vout. Cc2 (3 pF) runs from vout into the source of a common-gate
NMOS whose drain is the gate (current-buffer compensation), so its current
reaches the gate without the gate following vout. Cff (6 pF) runs from vin
into a second common-gate NMOS onto the gate and cancels the coupling of
Cc1 and the pass's Cgd, so the gate follows vin at the ripple frequency.
Each buffer has a copy on the mirror's diode side, which keeps the pair
free of offset, and the tail floor is 0.5 uA instead of 0.15 uA. The
buffers idle at 0.15 uA plus a sixteenth of the sensed current.

Attempts, each on the schematic core with ``signoff sim
signoff/boglet.toml`` (stability and psr at 1.75 V; load_mid and
load_step at converged steps). Rejection is at 50 kHz; "PM" is the least
phase margin over 10 uA, 100 uA, 1 mA and 10 mA at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Step
     - Rejection 10 uA / 100 uA / 1 mA / 10 mA, ss_cold
     - PM
     - Load transients
   * - 1. Cc 4.5 pF into one buffer, 0.5 uA idle
     - 18.1 / 23.6 / 36.4 / 45.5 dB (tt)
     - -40 deg at 10 mA, tt
     - not run
   * - 2. Buffer idle 0.15 uA plus the sensed current, PMOS sources at the gate
     - 19.2 / 23.6 / 29.5 / 14.1 dB
     - -9.7 deg at 1 mA
     - not run; vout 1.478 V at 10 mA, the buffer in triode
   * - 3. Wide buffers, a quarter of the sensed current
     - 19.3 / 24.9 / 35.6 / 37.8 dB
     - -55 deg at 10 mA (resonance near 3 MHz)
     - not run
   * - 4. Cc1 1.5 pF Miller, Cc2 4.5 pF, Cff 3 pF into one node
     - 18.1 / 24.9 / 36.7 / 37.7 dB
     - 72 deg at 10 mA
     - not run
   * - 5. Cc1 3 pF, Cc2 3 pF, Cff 6 pF, one node
     - 13.7 / 21.0 / 40.4 dB
     - 73 deg at 10 mA
     - dip 15.8 mV (ss_hot), settling 3.96 us (ff_hot)
   * - 6. Cc1 4.5 pF, Cc2 1.5 pF, Cff 7.5 pF, one node
     - 10.0 / 16.1 / 32.4 dB
     - not run
     - settling 3.34 us (ff_hot)
   * - 7. Cff on its own buffer (Cc1 3, Cc2 3, Cff 6 pF)
     - 16.1 / 23.1 / 40.4 dB
     - not run
     - settling 3.87 us (ff_hot)
   * - 8. As 7, tail floor 0.5 uA, no PMOS sources (each buffer's copy on the diode side), MIM capacitors
     - 22.2 / 27.2 / 41.7 / 40.8 dB
     - 55.5 deg at 10 uA, ff_hot
     - undershoot 142 mV, settling 1.74 us (ss_hot); load_mid settling 2.78 us (ff_hot), dip 8.8 mV (ss_hot)
   * - 9. As 8, the buffers at a sixteenth of the sensed current, extracted core
     - 20.8 / 25.2 / 40.6 / 45.7 dB
     - 55.2 deg at 10 uA, ff_hot
     - undershoot 154 mV, settling 1.99 us (ss_hot); load_mid settling 2.82 us (ff_hot), dip 1.3 mV (ss_hot)

Step 9 is the sign-off run on f9902ca with the core extracted. It follows
the review's start-up finding (the note on the start-up peak with the
current buffers). Steps 4 to 7 used ideal capacitors in place of the MIM units, to sweep
their values. Step 2 showed two more faults. The buffer's idle current met the gate
through PMOS sources whose drain voltage differed from their replicas',
which moved vout by up to 20 mV at 10 uA, ff_hot, and a buffer carrying
half the sensed current left the common-gate device in triode at 10 mA,
ss_cold, where the gate sits at 0.65 V. Step 3 showed the known limit of
a current buffer: its pole (gm of the buffer over Cc2) must stay above the
inner loop through Cc2, the gate and the pass, whose crossover grows with
the pass's gm, so a Miller part (Cc1) was kept for the heavy loads. Steps
4 to 7 traded the Miller part against the release transients, and step 8
was the design that the review read. A shared node for Cc2 and Cff with the 0.5 uA floor gave a
dip of 28.7 mV after the release through 1 mA at ss_hot.
