Macro's first cut: fixed pin positions, a gap on vout, pins off the edge
=======================================================================

**Seen.** Three faults in the macro's script before it signed off. The
first extraction of the macro shorted vref to fb, because the core's pins
had moved by 1 um since the script's coordinates were taken. The next one
left the pass array's drains and the output capacitor on a net of their
own, apart from the vout pin (``signoff extract
signoff/boglet_macro.toml boglet``). Once LVS matched, the LEF showed the
vin, vout and vref pins ending at y = 402.37 um, 9 um short of the top
edge, which is the core's (411.49 um).

**Cause.** The leaves' pin boxes were typed into the script, and the core
was still being redrawn. The metal5 strap to the vout pin started at the
pass array's right edge, 0.5 um from the sheet over its drain bus, which
ends 0.5 um inside that edge. The top edge was taken as the pass array's
top plus a margin instead of the tallest leaf's.

**Fix.** The script reads each leaf's pin boxes from its labels
(``relbox``, ``pinbox``) and places the divider from the core's fb pin,
the vout strap overlaps the sheet by 0.5 um, and the top edge is the
core's box. LVS then matched, DRC was clean in both decks and the LEF's
pins reach the edges (``signoff run signoff/boglet_macro.toml`` on
8e1fa9b).
