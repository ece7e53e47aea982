Strap resistance of the output capacitor
========================================

The output capacitor is one vss plane of metal3 (the units' bottom plates
joined through the gaps), lifted by a field of 17,986 via3 cuts to a
10.5 um metal4 bus at the left edge, and 11 metal5 straps on vout, each
joined by 17 via4 cuts to every top plate beside it and all meeting an
11 um metal5 bus at the left edge. Extraction is capacitance only, so the
resistance was solved separately from the GDS of ``make layout-cap``.
``make cap-resistance`` rasterizes metal3, metal4, metal5 and their vias on
a 1 um grid, with the kit's Magic sheet and cut resistances (47 mOhm per
square on metal3 and metal4, 29 mOhm on metal5, 3.41 Ohm a via3 cut,
0.38 Ohm a via4 cut), and solves the network in ngspice.

The farthest unit is at the top right, 350 um from the pins. The table
gives its resistance to the pin and the worst unit's drop when 1 A is
shared evenly by the 110 units, for three ways of joining the pin. Each
unit's current enters at one pixel, which adds spreading resistance that
the real plate does not have, so the figures are high.

.. list-table::
   :header-rows: 1

   * - Pin joined
     - vout, farthest unit
     - vss, farthest unit
     - vout, spread
     - vss, spread
   * - along the whole edge
     - 112 mOhm
     - 125 mOhm
     - 19 mV/A
     - 28 mV/A
   * - at the middle of the edge
     - 151 mOhm
     - 170 mOhm
     - 57 mV/A
     - 73 mV/A
   * - at the bottom corner
     - 201 mOhm
     - 223 mOhm
     - 105 mV/A
     - 125 mV/A

With the capacitor's charge at 10 mA, the worst unit therefore sees
0.5 mV through vout and vss together when the macro joins both pins along
the edge, and 2.3 mV when it joins them at one corner. Either is small
against the 200 mV undershoot limit.

Magic's resistance extraction (``extresist``) of the same layout gave
37 to 117 mOhm on vout and 707 to 761 mOhm on vss from the labels' corner.
It reduces each net to a tree, and on vss one branch of 0.71 Ohm runs up
the metal4 bus with the metal3 plane beside it left out, so the grid
solution is taken instead.

The current limits used are 0.48 mA a via3 cut, from the kit's limits, and
the estimates that the kit's maintainer published for metal3 and metal4 (1.5 mA/um)
and metal5 (2.3 mA/um), which were written for lack of foundry figures.
No limit for via4 was found. At 10 mA through one point of each bus, the
metal4 bus carries 0.95 mA/um and the metal5 bus 0.91 mA/um. The via3
field carries under 1 uA a cut on average, and a via4 cut carries at most
6 uA, because each of its 17-cut rows serves one unit.
