* ============================================================================
* boglet_divider.sp  Five-unit res_high_po feedback divider
* ============================================================================
* Two units above the tap and three below set fb to 3/5 of vout. Equal
* units keep the ratio to the matching of one unit and cancel the heads.

.subckt boglet_divider vout fb vss
* 60 kOhm a unit, 5 uA at 1.5 V; 1 um wide for matching
xr1 vout n1  vss sky130_fd_pr__res_high_po w=1 l=184
xr2 n1   fb  vss sky130_fd_pr__res_high_po w=1 l=184
xr3 fb   n2  vss sky130_fd_pr__res_high_po w=1 l=184
xr4 n2   n3  vss sky130_fd_pr__res_high_po w=1 l=184
xr5 n3   vss vss sky130_fd_pr__res_high_po w=1 l=184
.ends boglet_divider
