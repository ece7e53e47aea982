Core rewrite: n-well rings too close, risers clashing in a shared band
======================================================================

**Seen.** Two faults of the rewritten core's first builds. Magic's full
rules and the kit's deck flagged the n-wells of two p-device rings 1.2 um
apart. Where two levels share one band of metal3 rails, two metal2 risers
of different nets from the levels above and below met in the band, which
the extraction showed as a short.

**Cause.** The rings were spaced by the guard ring's own rule instead of
the n-well spacing rule of 1.27 um. The risers of each level were placed
from its own devices' stripes, with nothing comparing them against the
other level's in the shared band.

**Fix.** The gap between rings is now 2.5 um. The script refuses any
riser that overlaps another one in its band, and the two risers it found
were moved 0.6 um apart. Both DRC decks were then clean and LVS matched
(``signoff run signoff/boglet_core.toml`` on 5bcb82c).
