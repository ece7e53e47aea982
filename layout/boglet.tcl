# ============================================================================
# boglet.tcl  Layout of the Boglet macro
# ============================================================================
# The four leaves are read from their GDS and placed: the core on the left,
# the divider in the channel beside it, the capacitor to the right and the
# pass array above the capacitor. Power runs on metal4 and metal5 across
# the channel. Units are um.

set out_dir build/layout
snap internal
gds readonly true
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
# A leaf placed with its own origin at (x, y); getcell puts the lower left
# of the cell's box at the box's corner.
proc place {cell x y} {
    load $cell -silent
    select top cell
    lassign [box values] bx by
    load boglet -silent
    box values [expr {[i $x] + $bx}] [expr {[i $y] + $by}] [expr {[i $x] + $bx}] [expr {[i $y] + $by}]
    getcell $cell
    set ::origin($cell) [list $x $y]
}
# a leaf's pin box from its label, in its own frame and in the macro
proc relbox {cell net} {
    load $cell -silent
    select top cell
    findlabel $net
    set b [lmap v [box values] {expr {$v / 200.}}]
    load boglet -silent
    return $b
}
proc pinbox {cell net} {
    lassign [relbox $cell $net] x1 y1 x2 y2
    lassign $::origin($cell) x y
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}
proc ys {b} {list [lindex $b 1] [lindex $b 3]}
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c $layer
    port make
}

# ---------------------------------------------------------------- leaves
# The divider stands in the channel with its fb pin level with the core's,
# and the capacitor and the pass sit right of it.
place boglet_core 0.0 0.0
set core_vss  [ys [pinbox boglet_core vss]]
set core_vout [ys [pinbox boglet_core vout]]
set core_vin  [ys [pinbox boglet_core vin]]
set core_gate [ys [pinbox boglet_core gate]]
set core_fb   [ys [pinbox boglet_core fb]]
set core_vref [ys [pinbox boglet_core vref]]
set XE [lindex [pinbox boglet_core vin] 2]

# tracks of the channel, from the core's edge
set VREF_X1 [expr {$XE + 0.35}]
set VREF_X2 [expr {$XE + 0.85}]
set DIV_X   [expr {$XE + 1.9}]
set VIN_X1  [expr {$XE + 21.4}]
set VIN_X2  [expr {$XE + 33.4}]
set GATE_X1 [expr {$XE + 36.4}]
set GATE_X2 [expr {$XE + 46.4}]
set VSS_X1  [expr {$XE + 21.4}]
set VSS_X2  [expr {$XE + 49.4}]
set TAP_X1  [expr {$XE + 50.4}]
set TAP_X2  [expr {$XE + 56.4}]
set DIV_Y [expr {[lindex $core_fb 0] - [lindex [relbox boglet_divider fb] 1]}]
place boglet_divider $DIV_X $DIV_Y
set CAP_X [expr {$XE + 60.4}]
set PASS_X $CAP_X
set PASS_Y 330.0
place boglet_cap  $CAP_X 0.0
place boglet_pass $PASS_X $PASS_Y

set div_body [expr {$DIV_X + 17.09}]
set div_vss  [ys [pinbox boglet_divider vss]]
set div_fb   [ys [pinbox boglet_divider fb]]
set div_vout [ys [pinbox boglet_divider vout]]

# pass: vout bus below, gate strap at the left end, vin bus above
lassign [pinbox boglet_pass vout] - - pass_x2 -
set pass_vout [ys [pinbox boglet_pass vout]]
set pass_gate [ys [pinbox boglet_pass gate]]
set pass_vin  [ys [pinbox boglet_pass vin]]

# capacitor buses on its left edge: vout metal5, vss metal4
lassign [pinbox boglet_cap vout] - - cap_bus_x2 cap_top

# the top edge is the core's, where vin, vout and vref have their pins
load boglet_core -silent
select top cell
set TOP [expr {[lindex [box values] 3] / 200.}]
load boglet -silent

# ----------------------------------------------------------- divider shield
# Metal3 on vss over the divider's body, under every line that crosses it
rect m3 [expr {$DIV_X + 0.2}] [expr {$DIV_Y + 7.0}] [expr {$div_body - 0.2}] [expr {$DIV_Y + 266.0}]

# ------------------------------------------------------------------- vss
# The core's return meets the capacitor's bus at the core's pin, and a
# 28 um metal5 strap takes it straight down to the macro's pin.
lassign $core_vss y1 y2
rect m4 [expr {$XE - 0.5}] $y1 [expr {$CAP_X + 5.0}] $y2
rect via3 [expr {$DIV_X + 1.0}] [expr {$y1 + 0.5}] [expr {$div_body - 1.0}] [expr {$y2 - 0.5}]
via45 $VSS_X1 $y1 $VSS_X2 $y2
rect m5 $VSS_X1 0.0 $VSS_X2 $y2
pin vss m5 $VSS_X1 0.0 $VSS_X2 2.0
lassign $div_vss d1 d2
rect m4 $DIV_X [expr {$d1 - 2.0}] $VSS_X2 $d2
via45 $VSS_X1 [expr {$d1 - 2.0}] $VSS_X2 $d2

# ------------------------------------------------------------------ vout
# The pass drains onto a metal5 sheet over its bus, which drops onto the
# capacitor's metal5 bus and runs right to the macro's pin on the top edge.
lassign $pass_vout y1 y2
via45 [expr {$PASS_X + 0.5}] $y1 [expr {$pass_x2 - 0.5}] $y2
rect m5 $CAP_X [expr {$cap_top - 1.0}] $cap_bus_x2 $y2
set vout_x1 [expr {$pass_x2 + 10.0}]
set vout_x2 [expr {$pass_x2 + 30.0}]
rect m5 [expr {$pass_x2 - 1.0}] $y1 $vout_x2 $y2
rect m5 $vout_x1 $y1 $vout_x2 $TOP
pin vout m5 $vout_x1 [expr {$TOP - 2.0}] $vout_x2 $TOP

# the core's vout, tapped on the capacitor's bus
lassign $core_vout y1 y2
rect m4 [expr {$XE - 0.5}] $y1 $TAP_X2 $y2
via45 $TAP_X1 $y1 $TAP_X2 $y2
rect m5 $TAP_X1 $y1 $cap_bus_x2 $y2

# the divider's top, on metal3 above the pass to the pin's strap
lassign $div_vout d1 d2
set rx [expr {$div_body + 1.4}]
rect m4 $DIV_X $d1 $rx $d2
rect m4 $div_body $d1 $rx 393.4
rect m3 $div_body 392.0 [expr {$vout_x1 + 6.0}] 393.4
rect via3 [expr {$div_body + 0.1}] 392.1 [expr {$rx - 0.1}] 393.3
rect m4 $vout_x1 391.6 [expr {$vout_x1 + 6.0}] 393.8
rect via3 [expr {$vout_x1 + 0.5}] 392.1 [expr {$vout_x1 + 5.5}] 393.3
rect via4 [expr {$vout_x1 + 0.5}] 392.0 [expr {$vout_x1 + 5.5}] 393.4

# ------------------------------------------------------------------- vin
# The macro's pin is a metal5 sheet over the pass's source bus; the core's
# vin reaches it up the channel on metal5.
lassign $pass_vin y1 y2
via45 [expr {$PASS_X + 0.5}] $y1 [expr {$pass_x2 - 0.5}] $y2
rect m5 $PASS_X $y1 [expr {$pass_x2 - 0.5}] $TOP
pin vin m5 $PASS_X [expr {$TOP - 2.0}] [expr {$pass_x2 - 0.5}] $TOP
lassign $core_vin v1 v2
rect m4 [expr {$XE - 0.5}] $v1 $VIN_X2 $v2
via45 $VIN_X1 $v1 $VIN_X2 $v2
rect m5 $VIN_X1 $v1 $VIN_X2 $y2
rect m5 $VIN_X1 $y1 $PASS_X $y2

# ------------------------------------------------------------------ gate
# Across the shielded divider on metal4, up the channel under vin, into the
# pass's strap at its left end
lassign $core_gate g1 g2
lassign $pass_gate p1 p2
rect m4 [expr {$XE - 0.5}] $g1 $GATE_X2 $g2
rect m4 $GATE_X1 $g1 $GATE_X2 $p2
rect m4 $GATE_X1 $p1 [expr {$PASS_X + 1.0}] $p2

# -------------------------------------------------------------- fb, vref
# fb joins the divider's tap pin beside it; vref rises to the top edge
lassign $core_fb f1 f2
rect m4 [expr {$XE - 0.5}] $f1 [expr {$DIV_X + 1.0}] $f2
lassign $core_vref r1 r2
rect m4 [expr {$XE - 0.5}] $r1 $VREF_X2 $r2
rect m4 $VREF_X1 $r1 $VREF_X2 $TOP
pin vref m4 $VREF_X1 [expr {$TOP - 2.0}] $VREF_X2 $TOP

select top cell
puts "macro bbox: [lmap v [box values] {expr {$v / 200.}}]"
gds write $out_dir/boglet.gds
lef write $out_dir/boglet.lef -hide
puts "wrote $out_dir/boglet.gds"
quit -noprompt
