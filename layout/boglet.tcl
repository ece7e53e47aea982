# ============================================================================
# boglet.tcl  Layout of the Boglet macro
# ============================================================================
# The four leaves are read from their GDS and placed: the core on the left,
# the capacitor to its right, the pass array above the capacitor and the
# divider above the pass. Power runs on metal4 and metal5 in the channel
# between the core and the others. Units are um.

set out_dir build/layout
snap internal
foreach cell {boglet_core boglet_pass boglet_cap boglet_divider} {
    gds read $out_dir/$cell.gds
}
load boglet -silent
box values 0 0 0 0

# ---------------------------------------------------------------- geometry
proc i {x} {expr {int(round($x * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
               [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# metal4 and metal5 joined over a rectangle; Magic draws the cut array
proc via45 {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}
proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell
}
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c $layer
    port make
}

# ---------------------------------------------------------------- leaves
# Each leaf's own origin; the pin boxes below are in macro coordinates.
set CORE_X 0.0
set CORE_Y 0.0
set CAP_X  200.0
set CAP_Y  0.0
set PASS_X 200.0
set PASS_Y 330.0
place boglet_core $CORE_X $CORE_Y
place boglet_cap  $CAP_X  $CAP_Y
place boglet_pass $PASS_X $PASS_Y

# core pins on its right edge (metal4)
set XE 169.61
set core_vss  {194.60 204.60}
set core_vout {220.52 230.52}
set core_vin  {248.52 258.52}
set core_gate {292.28 302.28}

# pass pins (metal4): vout bus, gate at the left end, vin bus
set pass_x2   [expr {$PASS_X + 160.51}]
set pass_vout [list $PASS_Y [expr {$PASS_Y + 22.00}]]
set pass_gate [list [expr {$PASS_Y + 22.50}] [expr {$PASS_Y + 33.53}]]
set pass_vin  [list [expr {$PASS_Y + 34.03}] [expr {$PASS_Y + 56.03}]]

# capacitor buses on its left edge: vout metal5, vss metal4
set cap_bus_x2 [expr {$CAP_X + 11.0}]
set cap_top    [expr {$CAP_Y + 318.5}]

set TOP [expr {$PASS_Y + 56.03 + 16.34}]

# ------------------------------------------------------------------- vss
# The core's return meets the capacitor's bus at the core's pin, and a
# 28 um metal5 strap takes it straight down to the macro's pin.
lassign $core_vss y1 y2
rect m4 [expr {$XE - 0.5}] $y1 [expr {$CAP_X + 5.0}] $y2
via45 170.0 $y1 198.0 $y2
rect m5 170.0 0.0 198.0 $y2
pin vss m5 170.0 0.0 198.0 2.0

# ------------------------------------------------------------------ vout
# The pass drains onto a metal5 sheet over its bus, which drops onto the
# capacitor's metal5 bus and runs right to the macro's pin on the top edge.
lassign $pass_vout y1 y2
via45 [expr {$PASS_X + 0.5}] $y1 [expr {$pass_x2 - 0.5}] $y2
rect m5 $CAP_X [expr {$cap_top - 1.0}] $cap_bus_x2 $y2
rect m5 $pass_x2 $y1 [expr {$pass_x2 + 30.0}] $y2
rect m5 [expr {$pass_x2 + 10.0}] $y1 [expr {$pass_x2 + 30.0}] $TOP
pin vout m5 [expr {$pass_x2 + 10.0}] [expr {$TOP - 2.0}] [expr {$pass_x2 + 30.0}] $TOP
# the core's quiet vout, tapped on the capacitor's bus
lassign $core_vout y1 y2
rect m4 [expr {$XE - 0.5}] $y1 195.0 $y2
via45 189.0 $y1 195.0 $y2
rect m5 189.0 $y1 $cap_bus_x2 $y2

# ------------------------------------------------------------------- vin
# The macro's pin is a metal5 sheet over the pass's source bus; the core's
# vin reaches it up the channel on metal5.
lassign $pass_vin y1 y2
via45 [expr {$PASS_X + 0.5}] $y1 [expr {$pass_x2 - 0.5}] $y2
rect m5 $PASS_X $y1 [expr {$pass_x2 - 0.5}] $TOP
pin vin m5 $PASS_X [expr {$TOP - 2.0}] [expr {$pass_x2 - 0.5}] $TOP
lassign $core_vin v1 v2
rect m4 [expr {$XE - 0.5}] $v1 188.0 $v2
via45 178.0 $v1 188.0 $v2
rect m5 178.0 $v1 188.0 $y2
rect m5 178.0 $y1 $PASS_X $y2

# ------------------------------------------------------------------ gate
# Up the channel on metal4 under vin, into the pass's strap at its left end
lassign $core_gate g1 g2
lassign $pass_gate p1 p2
rect m4 [expr {$XE - 0.5}] $g1 193.0 $g2
rect m4 183.0 $g1 193.0 $p2
rect m4 183.0 $p1 [expr {$PASS_X + 1.0}] $p2

select top cell
puts "macro bbox: [lmap v [box values] {expr {$v / 200.}}]"
gds write $out_dir/boglet.gds
lef write $out_dir/boglet.lef -hide
puts "wrote $out_dir/boglet.gds"
quit -noprompt
