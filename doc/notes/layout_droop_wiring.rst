Undershoot lost to the droop side's wiring in the rewritten core
================================================================

**Seen.** The first rewrite of the core's layout script gave 163.0 mV of
undershoot at ss_hot and a peak of 1.671 V after the rising edge, against
154.4 mV and 1.646 V with the former layout on the same circuits
(``signoff sim signoff/boglet.toml load_step --corner ss_hot --samples 0``
on 4899f7c, with the wider quiet vss rails of the next commit, and on
0868179).

**Cause.** The extraction put 19.9 fF on x_droop and 29.8 fF on x_pull,
against 11.9 fF and 17.4 fF before. The droop devices shared a level with
the bleeder, whose 25 um fingers set the level's height, so the risers of
the short droop devices crossed 17 to 24 um of empty level. The boost's
pfets sat on a level of their own above, so x_droop, x_pull, x_dzd and
x_gbias each took two rails and a trunk, and the pull mirror had 1.4 um
rails for cuts that its current does not need.

**Fix.** The bleeder has a level of its own at the pins, the boost's pfets
and the release side are flipped onto the droop level's upper band, so
that each of those nodes is one short rail, and the pull mirror keeps its
via1 cuts on 0.5 um rails. xn61 is drawn as four fingers of 5 um (its
size is unchanged), so that the droop level is 8 um high. The extraction then gave 13.7 fF on x_droop and
13.8 fF on x_pull, and the same run on 5bcb82c gave 156.4 mV of undershoot
and a peak of 1.644 V. The 2.0 mV left against the former layout was not
pursued.
