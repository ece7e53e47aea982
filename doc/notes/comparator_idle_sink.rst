High-side comparator idled half on
==================================

**Seen.** In the first cut of ``boglet_boost`` the quiescent current at
10 uA load read 99 uA at tt (``signoff sim signoff/boglet.toml quiescent
--corner tt``, schematic). The operating point showed the comparator output
at 1.02 V, the vout sink carrying 74 uA and the tail boost 18 uA, with fb
only 3 mV above vref.

**Cause.** The trip point was set by a pair ratio of 1.5 (15 mV of fb) on
L = 1 um devices. The output device sat 0.5 V lower in drain voltage than
the diode side, and its DIBL and the mirror's output conductance gave about
20 % more current than the ratio intended. The comparator gain was so low
that its output came to rest mid-rail and the sink fought the main loop.

**Fix.** The ratio is 2 (about 25 mV of fb) and the pair and mirror are
4 um and 6 um long. The quiescent current fell to 6.8 uA at tt with the
output at the comparator's lower limit (the tail node, 0.47 V).
