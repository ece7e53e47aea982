Start-up injector leaking into the reference
============================================

**Seen.** The start-up block bench at the fast hot crossing (ff, 85 C,
1.75 V) read 59 to 70 nA through the injector at the end of the 1 ms input
ramp, long after the reference had started. The reference carries about
0.6 uA a branch there, so the injector added about a tenth to the current
that sets the light-load tail (``make crossings``, the ``startup`` bench,
schematic; the run before the change).

**Cause.** The injector was an lvt pfet 1 um wide and 0.5 um long. Once the
reference runs, its gate is pulled to vin by xp1, so it is off at
Vsg = 0, but a short lvt device at 85 C still passes tens of nA of
subthreshold current at zero gate drive.

**Fix.** The injector is now a regular-threshold pfet 1 um long. Its
current after start is given in the crossings record for each crossing.
The higher threshold then left the injector off at ss_cold through a fast
input ramp, which is the subject of the note on the fast-ramp start-up; a
130 fF capacitor on the sense node mends that.
