# ============================================================================
# kit_device.tcl  Geometry and kit generator call for the leaf scripts
# ============================================================================
# The caller sets cell_name and out_dir. A generated cell is placed with
# its lower left at (x, y), and its layers' rectangles and its box (key
# bbox) come back in the top cell's coordinates, read from its saved .mag.

# ---------------------------------------------------------------- geometry
proc i {x} {expr {int(round($x * 200.0))}}
proc g10 {v} {expr {round($v * 100.0) / 100.0}}
proc paint_um {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
               [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
proc pad {layer x y wx wy} {
    paint_um $layer [expr {$x-$wx/2.}] [expr {$y-$wy/2.}] [expr {$x+$wx/2.}] [expr {$y+$wy/2.}]
}
# single cuts, with the kit's directional enclosures; every via is centred
# on a 10 nm grid, because Magic writes no cut for a via centred on an odd
# 5 nm step
proc mcon {x y} {set x [g10 $x]; set y [g10 $y]; pad li $x $y 0.17 0.17; pad m1 $x $y 0.23 0.29; pad mcon $x $y 0.17 0.17}
proc via1 {x y} {set x [g10 $x]; set y [g10 $y]; pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26}
proc via2 {x y} {set x [g10 $x]; set y [g10 $y]; pad m2 $x $y 0.28 0.37; pad m3 $x $y 0.33 0.33; pad via2 $x $y 0.28 0.28}
proc via3 {x y} {set x [g10 $x]; set y [g10 $y]; pad m3 $x $y 0.32 0.38; pad m4 $x $y 0.33 0.33; pad via3 $x $y 0.32 0.32}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------ kit device
proc gen {inst device x y params} {
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$device $inst {*}$params
    select cell $inst
    set bb [box values]
    set def [instance list celldef]
    load $def -silent
    select top cell
    set cb [box values]
    set f $::out_dir/cells/$def.mag
    save $f
    load $::cell_name -silent
    select clear
    set dx [expr {[lindex $bb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $cb 1]}]
    set rects [dict create]
    set fh [open $f]
    set layer ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {($a+$dx)/200.}] [expr {($b+$dy)/200.}] \
                                            [expr {($c+$dx)/200.}] [expr {($d+$dy)/200.}]]
        }
    }
    close $fh
    dict set rects bbox [list [list [expr {[lindex $bb 0]/200.}] [expr {[lindex $bb 1]/200.}] \
                                    [expr {[lindex $bb 2]/200.}] [expr {[lindex $bb 3]/200.}]]]
    return $rects
}
