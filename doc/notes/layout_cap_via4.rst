Via4 over a copied MIM unit's top plate
=======================================

**Seen.** The first build of the output capacitor (``make layout-cap``)
had 220 errors in Magic's full rules, every one at the via4 fields drawn
over the units' top plates: "This layer can't abut or partially overlap
between subcells" and "Can't overlap those layers".

**Cause.** The array is one generated unit copied 110 times, and the unit's
top plate is the MIM contact type on the metal4 plane. Plain metal4 of the
top cell may lie over it, as the core's capacitor risers do, but a via4 of
the top cell over it is a contact on another cell's contact.

**Fix.** Each top plate is extended on metal4 into the 2 um gaps above and
below it, and the via4 sit in those gaps, under metal5 straps that run
along the gaps between rows and along the array's bottom and top edges.
Magic's full rules then reported no error, and ``signoff run
signoff/boglet_cap.toml`` passed DRC in Magic and in the kit's KLayout
deck.
