Pass array's gate straps short at the row's ends
================================================

**Seen.** The first layout of the pass array passed LVS, but DRC failed
at both ends of the row in the kit's deck and in Magic's rules: li.5 at
the end fingers' poly contacts, and via.5a at the gate's via1 over the
first and last diffusion stripes (``signoff run signoff/boglet_pass.toml
--only drc,lvs``).

**Cause.** The script drew the local interconnect and metal1 straps of the
gate from the centre of the first finger to that of the last. The end
fingers' contacts then had no local interconnect beyond them, and the vias
that take the straps up to metal2 sit over the outer diffusion stripes,
0.24 um beyond the end fingers, half off the metal1 strap.

**Fix.** The local interconnect strap runs 0.165 um past the end fingers
and the metal1 strap 0.2 um past the outer stripes. Both decks are clean
with that change.

A first version also moved the finished cell to put its corner on the
origin, by 0.265 um. That put the generator's contacts on odd 5 nm
centres, and Magic reported 644 problems on writing the GDS, as in the
note on vias without cuts. The script now places the array at a 10 nm
offset and snaps the frame and buses to the 10 nm grid instead.
