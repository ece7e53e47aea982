# ============================================================================
# boglet_divider.tcl  Layout of the feedback divider
# ============================================================================
# Seven res_high_po_1p41 units in one row from the kit's generator, in its
# own substrate ring. The ends are dummies, and the five units between them
# are placed L U L U L (U above the tap, L below), so both halves are
# centred on the middle unit. Each unit end drops a metal1 stub across the
# ring to its own metal2 track above or below the row, and the tracks run
# left to the metal4 pins. Units are um.

set out_dir build/layout
file mkdir $out_dir
file mkdir $out_dir/cells
snap internal
load boglet_divider -silent
cellname filepath boglet_divider $out_dir/cells
box values 0 0 0 0

# ---------------------------------------------------------------- geometry
set cell_name boglet_divider
source layout/kit_device.tcl

set LENGTH 260
set UNITS  7
set PIN    2.0  ;# width of the metal4 pins
set PINH   1.4  ;# height of the metal4 pins
set MARGIN 1.0  ;# pins to the ring
set STUB   0.5  ;# metal1 stub width
set TRACK  0.5  ;# metal2 track width
set PITCH  2.0  ;# track pitch
set FIRST  1.0  ;# ring to the first track

# ---------------------------------------------------------------- the row
# The ring's top and bottom sides are left without contacts, so that the
# metal1 stubs can cross them.
set bottom [expr {$FIRST + 2 * $PITCH + $PINH / 2}]
set r [gen xr sky130_fd_pr__res_high_po_1p41 [expr {$PIN + $MARGIN}] $bottom \
    [list l $LENGTH nx $UNITS guard 1 gtc 0 gbc 0]]

lassign [extent [dict get $r psubdiff]] rx1 ry1 rx2 ry2
set ring_bottom [expr {$ry1 + 0.085}]
set ring_top    [expr {$ry2 - 0.085}]

set units {}
foreach body [lsort -real -index 0 [dict get $r ppolyres]] {
    lassign $body a b c d
    lappend units [g10 [expr {($a + $c) / 2.}]]
}
if {[llength $units] != $UNITS} {error "[llength $units] units for $UNITS"}
set contact_bottom 1e9; set contact_top -1e9
foreach c [dict get $r viali] {
    lassign $c a b c2 d
    set contact_bottom [expr {min($contact_bottom, $b)}]
    set contact_top    [expr {max($contact_top, $d)}]
}

# ---------------------------------------------------------------- netlist
# Unit ends by position, left to right: top net, bottom net.
set ends {
    vss  vss
    fb   n2
    vout n1
    n3   n2
    fb   n1
    n3   vss
    vss  vss
}
# track levels, counted outwards from the ring
set top_tracks    {fb n3 vout}
set bottom_tracks {n2 n1 vss}

proc track_y {side level} {
    global FIRST PITCH ring_top ring_bottom
    if {$side eq "top"} {
        return [expr {$ring_top + $FIRST + $level * $PITCH}]
    }
    return [expr {$ring_bottom - $FIRST - $level * $PITCH}]
}

# -------------------------------------------------------------- the chain
# Every end drops a metal1 stub to its track. A vss end also ties to the
# ring where the stub crosses it, and the dummies' top ends tie there only.
set span [dict create]
set k 0
foreach {top_net bottom_net} $ends {
    set x [lindex $units $k]
    foreach side {top bottom} net [list $top_net $bottom_net] {
        set tracks [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
        set level [lsearch -exact $tracks $net]
        set ring [expr {$side eq "top" ? $ring_top : $ring_bottom}]
        set contact [expr {$side eq "top" ? $contact_top - 0.1 : $contact_bottom + 0.1}]
        if {$level < 0} {
            paint_um m1 [expr {$x - $STUB/2}] $contact [expr {$x + $STUB/2}] [expr {$ring + ($side eq "top" ? 0.2 : -0.2)}]
            mcon $x $ring
            continue
        }
        set y [g10 [track_y $side $level]]
        paint_um m1 [expr {$x - $STUB/2}] $contact [expr {$x + $STUB/2}] [expr {$y + ($side eq "top" ? 0.25 : -0.25)}]
        via1 $x $y
        if {$net eq "vss"} {mcon $x $ring}
        dict lappend span $side:$net $x
    }
    incr k
}

# tracks between their ends, and on to the pins at the left
foreach side {top bottom} tracks [list $top_tracks $bottom_tracks] {
    set level 0
    foreach net $tracks {
        set y [g10 [track_y $side $level]]
        set xs [dict get $span $side:$net]
        set x1 [expr {$net in {vout fb vss} ? $PIN - 0.6 : [tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        paint_um m2 $x1 [expr {$y - $TRACK/2}] $x2 [expr {$y + $TRACK/2}]
        incr level
    }
}

# ------------------------------------------------------------------ ports
proc pin {net x1 y1 x2 y2} {
    paint_um m4 $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c metal4
    port make
}
set pins {}
foreach {side net level} {top vout 2 top fb 0 bottom vss 2} {
    set y [g10 [track_y $side $level]]
    set x [expr {$PIN - 0.3}]
    via2 $x $y
    paint_um m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
    set box [list 0 [expr {$y - $PINH/2}] $PIN [expr {$y + $PINH/2}]]
    pin $net {*}$box
    lappend pins $net $box
}

select top cell
lassign [lmap v [box values] {expr {$v / 200.}}] bx1 by1 bx2 by2
puts [format "divider size: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
foreach {net box} $pins {
    puts [format "pin %-5s metal4 %8.3f %8.3f %8.3f %8.3f" $net {*}$box]
}
gds write $out_dir/boglet_divider.gds
puts "wrote $out_dir/boglet_divider.gds"
quit -noprompt
