Boost gain cost the light-load margin
=====================================

**Seen.** With a current gain of 16 after the droop detector and 8 after
the rise detector, the phase margin at ff_hot fell to 22 degrees at 10 uA
and 31 degrees at 30 uA (``stability``, ff_hot, vdd 1.75, schematic).

**Cause.** The detectors idle at a few nA set by replica branches. At
ff_hot their replica and working devices differ in drain voltage, and the
gain stages multiplied the resulting idle error into 4 uA of extra tail.
The light-load unity-gain frequency rose above the output pole.

**Fix.** Both detectors feed the tail 1:1 again. The worst margin over the
56 stability points is now 60.9 degrees (ff_hot, 10 uA). The gain had cut
the undershoot at tt only from 317 mV to 258 mV, so the load-step rows are
left open rather than bought with stability.
