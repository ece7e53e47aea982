* ============================================================================
* boglet_divider.sp  Five-unit res_high_po feedback divider
* ============================================================================
* Two units above the tap and three below set fb to 3/5 of vout. Equal
* units keep the ratio to the matching of one unit and cancel the heads.

.subckt boglet_divider vout fb vss
* 60 kOhm a unit, 5 uA at 1.5 V. The kit draws res_high_po only in fixed
* widths, so the unit is the 1.41 um one (the wider of the two nearest, for
* matching), 260 um long to keep the 60.15 kOhm of w=1 l=184 at tt and 27 C.
xr1 vout n1  vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=260
xr2 n1   fb  vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=260
xr3 fb   n2  vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=260
xr4 n2   n3  vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=260
xr5 n3   vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=260
.ends boglet_divider
