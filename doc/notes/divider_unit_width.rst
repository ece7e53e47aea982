Divider unit width outside the kit's resistor widths
====================================================

**Seen.** The divider's units are res_high_po of w = 1 um and l = 184 um.
The kit's Magic generator draws this resistor only in its five fixed
widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). Asked for w = 1, the 0.69 um
generator drew 0.69 um and the 1.41 um generator drew 1.41 um, each with
the message that the width was out of its range, and Magic extracted them
as sky130_fd_pr__res_high_po_0p69 and sky130_fd_pr__res_high_po_1p41. No
unit drawn by the kit can therefore match the schematic in LVS.

**Cause.** The width was chosen for matching in the schematic, where the
generic model takes any width, and is not one of the widths the kit
draws.

**Fix.** None yet, so the divider is not drawn. The unit size is set in
the schematic and is changed only by the designers. Each of the two
nearest widths keeps the unit at 184 squares, about 60 kOhm at the
generator's 319.8 Ohm/square, with the length scaled by the width.

.. list-table::
   :header-rows: 1

   * - Unit
     - Length
     - Body area
   * - res_high_po_0p69, w = 0.69 um
     - about 127 um
     - 88 um²
   * - res_high_po_1p41, w = 1.41 um
     - about 259 um
     - 365 um²

The wider unit has the larger area and so the lower mismatch. After the
change the length must be trimmed in simulation against the present unit's
resistance, because the heads' resistance differs between the models.
