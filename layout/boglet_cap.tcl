# ============================================================================
# boglet_cap.tcl  Layout of the MIM output capacitor
# ============================================================================
# One unit from the kit's MIM generator is copied over 11 columns and 10
# rows. The bottom plates (metal3) are joined into one vss plane through
# the gaps, which a via3 field lifts to the vss bus on metal4 at the left
# edge. The top plates (metal4, vout) rise through via4 onto metal5
# straps, which meet the vout bus on metal5 at the left edge. Units are um.

set out_dir build/layout
file mkdir $out_dir
snap internal
load boglet_cap -silent

# ---------------------------------------------------------------- geometry
proc i {x} {expr {int(round($x * 200.0))}}
proc paint_um {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
               [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

set COLUMNS 11
set ROWS    10
set GAP     1.2    ;# bottom plate to bottom plate, as the generator spaces them
set XA      14.0   ;# left edge of the first column
set YA      2.1    ;# bottom edge of the first row, under the bottom strap
set BUS     11.0   ;# width of the vss and vout buses at the left edge
set STRAP   28.0   ;# metal5 strap

# ---------------------------------------------------------------- the unit
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 30 l 30 nx 1 ny 1
select cell unit
lassign [box values] ux1 uy1 ux2 uy2
set UW [expr {($ux2 - $ux1) / 200.}]
set UH [expr {($uy2 - $uy1) / 200.}]
set PX [expr {$UW + $GAP}]
set PY [expr {$UH + $GAP}]

# top plate in the unit's own frame, from its box's lower left
set def [instance list celldef]
load $def -silent
select top cell
lassign [box values] cx1 cy1
select area mimcapcontact
lassign [select bbox] px1 py1 px2 py2
set plate [lmap {v c} [list $px1 $cx1 $py1 $cy1 $px2 $cx1 $py2 $cy1] {expr {($v - $c) / 200.}}]
load boglet_cap -silent
select clear

# ------------------------------------------------------------------ array
# The generated instance becomes the first unit and the rest are copies.
set W [expr {$XA + $COLUMNS * $PX - $GAP}]
set H [expr {$YA + $ROWS * $PY - $GAP}]
for {set row 0} {$row < $ROWS} {incr row} {
    for {set column 0} {$column < $COLUMNS} {incr column} {
        set x [expr {$XA + $column * $PX}]
        set y [expr {$YA + $row * $PY}]
        select cell unit
        if {$row == 0 && $column == 0} {
            move to [i $x] [i $y]
        } else {
            copy to [i $x] [i $y]
        }
        select clear
    }
}

# ------------------------------------------------------------------ vss
# Bottom plates joined through the gaps only, because metal3 of this cell
# over the unit's capacitor layer is a cross-cell overlap error.
for {set column 1} {$column < $COLUMNS} {incr column} {
    set x [expr {$XA + $column * $PX - $GAP}]
    paint_um m3 $x $YA [expr {$x + $GAP}] $H
}
for {set row 1} {$row < $ROWS} {incr row} {
    set y [expr {$YA + $row * $PY - $GAP}]
    paint_um m3 $XA $y $W [expr {$y + $GAP}]
}
paint_um m3 0 $YA $XA $H
paint_um m4 0.5 [expr {$YA + 0.5}] $BUS [expr {$H - 0.5}]
paint_um via3 1.0 [expr {$YA + 1.0}] [expr {$BUS - 0.5}] [expr {$H - 1.0}]

# ------------------------------------------------------------------ vout
# A via4 over the unit's top plate is a cross-cell overlap error, so each
# plate is bridged on metal4 into the gaps above and below it, and the
# via4 sit there under a strap. The straps lie on the gaps between rows
# and on the array's bottom and top edges.
lassign $plate px1 py1 px2 py2
set gaps {}
for {set row 0} {$row <= $ROWS} {incr row} {
    lappend gaps [expr {$YA + $row * $PY + ($py1 + $py2 - $PY) / 2.}]
}
foreach yg $gaps {
    set y1 [expr {max($yg - $STRAP / 2, [lindex $gaps 0] - 1.0)}]
    set y2 [expr {min($yg + $STRAP / 2, [lindex $gaps end] + 1.0)}]
    paint_um m5 0 $y1 [expr {$W - 0.5}] $y2
    for {set column 0} {$column < $COLUMNS} {incr column} {
        set x [expr {$XA + $column * $PX}]
        paint_um m4 [expr {$x + $px1 + 0.6}] [expr {$yg - 1.5}] [expr {$x + $px2 - 0.6}] [expr {$yg + 1.5}]
        paint_um via4 [expr {$x + $px1 + 1.1}] [expr {$yg - 0.59}] [expr {$x + $px2 - 1.1}] [expr {$yg + 0.59}]
    }
}

# ------------------------------------------------------------------ ports
# Both pins are the whole height of their buses, so that the level above
# can join them anywhere along the edge that faces the core.
set YB [expr {[lindex $gaps 0] - 1.0}]
set YT [expr {[lindex $gaps end] + 1.0}]
paint_um m5 0 $YB $BUS $YT
label vout c metal5
port make
paint_um m4 0.5 [expr {$YA + 0.5}] $BUS [expr {$H - 0.5}]
label vss c metal4
port make

select top cell
puts "cap bbox: [box values]"
puts "cap size: [format {%.2f x %.2f um} [expr {[lindex [box values] 2] / 200.}] [expr {[lindex [box values] 3] / 200.}]]"
gds write $out_dir/boglet_cap.gds
puts "wrote $out_dir/boglet_cap.gds"
quit -noprompt
