Droop detector blind after power-up
===================================

**Seen.** In the load-step bench at tt the coupled node of the droop
detector stood at 1.36 V at the moment of the step, 50 us after power-up,
and the detector gave no current during the droop (``load_step``, tt,
schematic, with the node written out from a development copy of the deck).

**Cause.** Power-up pushed the coupled node up with vout through the 3 pF
coupling capacitor. The only path back was the 7 nA idle sink, which needs
about 600 us to pull it down to its working level of 0.15 V. The same
happens after every overshoot.

**Fix.** The sink is now a diode-connected nfet matched to a replica
branch, so the node idles at the replica's level and any rise is shed
through the diode at once. The detector is armed again within a few
hundred ns of an overshoot.
