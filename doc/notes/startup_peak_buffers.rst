Start-up peak with the current buffers
======================================

**Seen.** The review of the current-buffer compensation ran the start-up
bench at ss_hot on the extracted core of revision 6252471. The output
peaked at 1.6450 V against the limit of 1.65 V, where the released circuit
(cec3fc7) peaked at 1.6005 V. With 30 mismatch samples the peak spread
from 1.6231 to 1.6606 V (sigma 9.1 mV), and 8 samples exceeded 1.65 V
(``signoff sim signoff/boglet.toml startup --corner ss_hot --samples 30
--at vdd=1.75``). The peak after the 10 uA to 10 mA load edge rose in the
same way, to 1.6463 V at ss_hot and up to 1.6615 V over 16 samples.

**Cause.** While the input ramps, the amplifier holds the gate at about
0.19 V. That is below the buffers' sources, so xn3 and xn7 run in triode
and buf and buf2 follow the gate down. After vout passes 1.5 V at 9.0 us,
the gate has to bring both nodes, with Cc2 and Cff, back up to their idle
level before the buffers let it go. On the schematic core the gate rose at
0.34 V/us where the released circuit's rose at 0.76 V/us, so vout followed
vin for about 0.25 us longer. The peak followed the buffers' idle current,
a quarter of the sensed current (about 4 uA at 10 mA), and not their idle
voltage.

**Fix.** The buffers now idle at 0.15 uA plus a sixteenth of the sensed
current (xn13 halved, xp5 at half of xp4).

Attempts, each with ``signoff sim signoff/boglet.toml startup --corner
ss_hot --samples 0 --at vdd=1.75 -D core_layout=`` on the schematic core,
against 1.6426 V for the circuit as reviewed:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Change
     - Peak
     - Other benches
   * - 1. Buffer diodes and their copies at L = 0.5 um instead of 2 um
     - 1.6437 V
     - not run
   * - 2. Buffer diodes and their copies four times wider (buf at 0.37 V
       instead of 0.43 V at 10 mA)
     - 1.6513 V
     - not run
   * - 3. An eighth of the sensed current
     - 1.6229 V
     - phase margin 54.8 deg or more, rejection at 50 kHz 21.5, 25.6,
       39.2 and 44.4 dB at the four loads, load_step rise peak 1.6188 V
       (ss_hot), load_mid settling 2.68 us (ff_hot)
   * - 4. A sixteenth of the sensed current
     - 1.6135 V
     - phase margin 54.9 deg or more (75.4 deg at 10 mA, ss_cold),
       rejection 21.4, 25.4, 39.2 and 45.5 dB, load_step rise peak
       1.6187 V (ss_hot), load_mid settling 2.65 us (ff_hot); with 10
       mismatch samples the start-up peak spread from 1.6013 to 1.6272 V

Attempts 3 and 4 ran stability, psr, load_step and startup at ss_cold,
ss_hot and ff_hot (attempt 3 ran stability and psr at tt too), and
load_mid at ss_hot and ff_hot. Each margin and rejection is the least over
those corners. Step 4 is the design. The row
``startup_mismatch_peak`` now judges the start-up peak at ss_hot over 30
mismatch samples on the extracted core.
