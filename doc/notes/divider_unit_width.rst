Divider unit width outside the kit's resistor widths
====================================================

**Seen.** The divider's units were res_high_po of w = 1 um and l = 184 um.
The kit's Magic generator draws this resistor only in its five fixed
widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). Asked for w = 1, the 0.69 um
generator drew 0.69 um and the 1.41 um generator drew 1.41 um, each with
the message that the width was out of its range, and Magic extracted them
as sky130_fd_pr__res_high_po_0p69 and sky130_fd_pr__res_high_po_1p41. No
unit drawn by the kit could therefore match the schematic in LVS.

**Cause.** The width was chosen for matching in the schematic, where the
generic model takes any width, and is not one of the widths the kit
draws.

**Fix.** The units are now sky130_fd_pr__res_high_po_1p41 of w = 1.41 um,
the wider of the two nearest widths for its lower mismatch, and
l = 260 um. The length was set in a DC run of one unit of each kind
through the kit's models at tt and 27 C (ngspice, one thread, 1 V and
0.3 V across the unit, which gave the same resistance). The resistances of the two units are given below.

.. list-table::
   :header-rows: 1

   * - Unit
     - Resistance
     - Against the old unit
   * - res_high_po, w = 1 um, l = 184 um (old)
     - 60.148 kOhm
     - reference
   * - res_high_po_1p41, w = 1.41 um, l = 259 um
     - 59.927 kOhm
     - -0.37 %
   * - res_high_po_1p41, w = 1.41 um, l = 260 um (chosen)
     - 60.158 kOhm
     - +0.016 %

Each um of length adds 230 Ohm, so 260 um is the nearest whole length. The
regulation bench of the whole regulator's configuration at tt, with the
core extracted (``signoff sim signoff/boglet.toml regulation --corner tt
--samples 0``), gave the same output error and reference gain before and
after the change to the digits printed, as the table below shows.

.. list-table::
   :header-rows: 1

   * - vdd
     - error_pct, w = 1 um
     - error_pct, w = 1.41 um
     - ref_gain, w = 1 um
     - ref_gain, w = 1.41 um
   * - 1.75 V
     - 0.43193
     - 0.43193
     - 1.6621
     - 1.6621
   * - 1.85 V
     - 0.40567
     - 0.40567
     - 1.6636
     - 1.6636
   * - 1.95 V
     - 0.38209
     - 0.38209
     - 1.6642
     - 1.6642

The divider is drawn by ``layout/boglet_divider.tcl`` from the kit's
generator. The via stacks under its metal4 pins first failed met3.6, the
metal3 minimum area of 0.24 um², because the metal3 between via2 and via3
was a 0.4 um square. It is now 0.6 um square.
