Sensor without its cascode kept its phase margin
================================================

**Seen.** With the sensor's cascode left out (planted fault
``no_cascode``), phase_margin gave no value from 1 mA up at every corner,
and every other row passed. At tt, 10 mA and 1.75 V the opened loop's phase
is -180 deg at 10 Hz, rises to -93 deg at 100 kHz and crosses unity gain
near 4.5 MHz at about -120 deg (``signoff sim signoff/boglet.toml stability
--corner tt --at iload=10m,vdd=1.75 -D core_layout=`` on a patched copy).

**Cause.** Without its cascode the replica works at about 1.1 V more vsd
than the pass array and reads about 1.5 times high. The gate sensor's pull
on the amplifier's output then outweighs the amplifier's own output
conductance, so the gate node alone has negative conductance and the loop,
opened at fb, has a pole in the right half plane. The Nyquist plot circles
-1 once anticlockwise from 60 dB at DC, so the closed loop is stable, and
the phase margin at crossover is about 60 deg. A phase margin read from
this loop would pass, and the measurement refuses the loop's sign instead.

**Fix.** The sensor bench reads the sensor's ratio (pass current over
sensed tail, 566 to 589 on the intact design) and the row
``sensor_ratio`` holds it within 20 % of the 600 that the architecture
sets. Without the cascode the ratio is 378 to 398 at the four corners
(``signoff sim signoff/boglet.toml sensor`` on the patched copy,
schematic), so the fault is now caught by that row.
