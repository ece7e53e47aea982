MIM rows placed over the band below
===================================

**Seen.** With the capacitors drawn in two rows, the first extraction of
the rewritten core did not match. vout had taken in x_coupled, x_rise,
a_buf and a_buf2, so five MIM units came out with both plates on vout
(``signoff extract signoff/boglet_core.toml boglet_core``). Magic's DRC
showed no error.

**Cause.** The kit's MIM generator centres its array on the position that
it is given, while the MOS and resistor generators put their lower left
corner there. The columns of the upper row therefore reached well below
its baseline, and their bottom plates (metal3) lay across the metal3 rails
of the lower row's band.

**Fix.** Each MIM column is generated once, its box read back, deleted and
generated again with its lower left corner on the row's baseline. The
extraction then matched, and both DRC decks were clean.
