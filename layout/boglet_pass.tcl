# ============================================================================
# boglet_pass.tcl  Layout of the PMOS pass array
# ============================================================================
# One row of 320 fingers of 7.8/0.18 from the kit's generator in its own
# n-well ring. Sources rise on metal2 to the vin bus above the row, drains
# fall to the vout bus below it; each bus is metal3 and metal4 joined by a
# via3 array. The gate is a metal3 frame on the poly straps at both ends of
# the fingers, with a metal4 pin at each end of the row. Units are um.

set out_dir build/layout
file mkdir $out_dir
file mkdir $out_dir/cells
snap internal
load boglet_pass -silent
cellname filepath boglet_pass $out_dir/cells
box values 0 0 0 0

# ---------------------------------------------------------------- geometry
set cell_name boglet_pass
source layout/kit_device.tcl

set FINGERS 320
set WIDTH   7.8
set LENGTH  0.18
set BUS     22.0 ;# height of the vin and vout buses
set PIN     2.0  ;# width of the gate pins
set MARGIN  1.0  ;# buses to the n-well

# ------------------------------------------------------------ the array
set x0 [expr {$PIN + $MARGIN}]
set y0 [expr {$BUS + $MARGIN + 0.3}]
set r [gen xp sky130_fd_pr__pfet_01v8 $x0 $y0 \
    [list w $WIDTH l $LENGTH nf $FINGERS guard 1 topc 1 botc 1]]

lassign [extent [dict get $r nwell]] wx1 wy1 wx2 wy2
lassign [extent [dict get $r pdiff]] dx1 dy1 dx2 dy2
lassign [extent [dict get $r poly]]  px1 py1 px2 py2

# diffusion stripes, left to right; sources are the even ones
set stripes {}
foreach c [dict get $r pdiffc] {
    lassign $c a b c2 d
    lappend stripes [g10 [expr {($a+$c2)/2.}]]
}
set stripes [lsort -real $stripes]
if {[llength $stripes] != $FINGERS + 1} {error "[llength $stripes] stripes for $FINGERS fingers"}
set fingers {}
for {set k 0} {$k < $FINGERS} {incr k} {
    lappend fingers [expr {([lindex $stripes $k] + [lindex $stripes $k+1]) / 2.}]
}

# gate contacts of the generator, one end of each finger
set gtop -1e9; set gbot 1e9
foreach c [dict get $r polycont] {
    lassign $c a b c2 d
    set yc [expr {($b+$d)/2.}]
    set gtop [expr {max($gtop,$yc)}]; set gbot [expr {min($gbot,$yc)}]
}

# ring sides from the generator's tap contacts
set ring_top -1e9
foreach c [dict get $r nsubdiffcont] {
    lassign $c a b c2 d
    if {$c2 - $a > 10} {set ring_top [expr {max($ring_top,($b+$d)/2.)}]}
}

# ------------------------------------------------------------ gate straps
# The generator contacts each finger at one end only; a poly bar at each
# end, contacted over every finger, straps both ends of every finger.
foreach {yc sign} [list $gtop 1 $gbot -1] {
    set yin [expr {$sign > 0 ? $dy2 + 0.13 : $dy1 - 0.13}]
    set yout [expr {$yc + $sign * 0.165}]
    paint_um poly $px1 $yin $px2 $yout
    paint_um li [expr {[lindex $fingers 0] - 0.165}] [expr {$yc - 0.085}] \
                [expr {[lindex $fingers end] + 0.165}] [expr {$yc + 0.085}]
    paint_um m1 [expr {[lindex $stripes 0] - 0.2}] [expr {$yc - 0.13}] \
                [expr {[lindex $stripes end] + 0.2}] [expr {$yc + 0.13}]
    foreach xf $fingers {
        pad polycont $xf $yc 0.17 0.17
        pad mcon $xf $yc 0.17 0.17
    }
}

# ------------------------------------------------------- source and drain
# Every stripe rises on metal2 through a column of via1 cuts; sources run
# up over the gate strap and the ring to the vin bus, drains down to vout.
set vout_y1 0.0
set vout_y2 $BUS
set vin_y1  [expr {ceil(($wy2 + $MARGIN) * 100) / 100.}]
set vin_y2  [expr {$vin_y1 + $BUS}]
set via_y1 [expr {$dy1 + 0.3}]
set via_y2 [expr {$dy2 - 0.3}]
set k 0
foreach xs $stripes {
    paint_um m1 [expr {$xs - 0.13}] $dy1 [expr {$xs + 0.13}] $dy2
    paint_um via1 [expr {$xs - 0.13}] $via_y1 [expr {$xs + 0.13}] $via_y2
    if {$k % 2 == 0} {
        paint_um m2 [expr {$xs - 0.13}] [expr {$via_y1 - 0.03}] [expr {$xs + 0.13}] [expr {$vin_y2 - 0.2}]
        paint_um m2 [expr {$xs - 0.25}] [expr {$wy2 + 0.3}] [expr {$xs + 0.25}] [expr {$vin_y2 - 0.2}]
        paint_um via2 [expr {$xs - 0.14}] [expr {$vin_y1 + 0.2}] [expr {$xs + 0.14}] [expr {$vin_y2 - 0.3}]
        # n-well ring to vin where the source crosses its top side
        pad m1 $xs $ring_top 0.26 0.32
        pad via1 $xs $ring_top 0.26 0.26
    } else {
        paint_um m2 [expr {$xs - 0.13}] [expr {$vout_y1 + 0.2}] [expr {$xs + 0.13}] [expr {$via_y2 + 0.03}]
        paint_um m2 [expr {$xs - 0.25}] [expr {$vout_y1 + 0.2}] [expr {$xs + 0.25}] [expr {$wy1 - 0.3}]
        paint_um via2 [expr {$xs - 0.14}] [expr {$vout_y1 + 0.3}] [expr {$xs + 0.14}] [expr {$vout_y2 - 0.2}]
    }
    incr k
}

# ring's top side on metal1
paint_um mcon $dx1 [expr {$ring_top - 0.085}] $dx2 [expr {$ring_top + 0.085}]
paint_um m1 [expr {$dx1 - 0.06}] [expr {$ring_top - 0.115}] [expr {$dx2 + 0.06}] [expr {$ring_top + 0.115}]

# gate straps up to metal3 between the stripes that cross them: over the
# drains at the top end, over the sources at the bottom end
set k 0
foreach xs $stripes {
    set yc [expr {$k % 2 == 0 ? $gbot : $gtop}]
    pad m2 $xs $yc 0.28 0.37
    pad via1 $xs $yc 0.26 0.26
    pad via2 $xs $yc 0.28 0.28
    incr k
}

# ------------------------------------------------------------ gate frame
set fx1 $PIN
set fx2 [expr {ceil(($wx2 + 0.5) * 100) / 100.}]
foreach yc [list $gtop $gbot] {
    paint_um m3 $fx1 [expr {$yc - 0.25}] $fx2 [expr {$yc + 0.25}]
}
foreach {xa xb} [list [expr {$fx1 - $PIN}] $fx1 $fx2 [expr {$fx2 + $PIN}]] {
    paint_um m3 $xa [expr {$gbot - 0.25}] $xb [expr {$gtop + 0.25}]
    paint_um via3 [expr {$xa + 0.1}] [expr {$gbot}] [expr {$xb - 0.1}] [expr {$gtop}]
    paint_um m4 $xa [expr {$vout_y2 + 0.5}] $xb [expr {$vin_y1 - 0.5}]
}
set xl [expr {$fx1 - $PIN}]
set xr [expr {$fx2 + $PIN}]

# ------------------------------------------------------------------ buses
foreach {y1 y2} [list $vin_y1 $vin_y2 $vout_y1 $vout_y2] {
    paint_um m3 $xl $y1 $xr $y2
    paint_um via3 [expr {$xl + 0.1}] [expr {$y1 + 0.1}] [expr {$xr - 0.1}] [expr {$y2 - 0.1}]
    paint_um m4 $xl $y1 $xr $y2
}

# ------------------------------------------------------------------ ports
proc pin {net x1 y1 x2 y2} {
    paint_um m4 $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net c metal4
    port make
}
set gy1 [expr {$vout_y2 + 0.5}]
set gy2 [expr {$vin_y1 - 0.5}]
pin gate $xl $gy1 [expr {$xl + $PIN}] $gy2
pin vin  $xl $vin_y1 $xr $vin_y2
pin vout $xl $vout_y1 $xr $vout_y2
box values [i [expr {$xr - $PIN}]] [i $gy1] [i $xr] [i $gy2]
label gate c metal4

select top cell
puts "pass bbox: [lmap v [box values] {expr {$v / 200.}}]"
foreach {net x1 y1 x2 y2} [list gate $xl $gy1 [expr {$xl + $PIN}] $gy2 \
                               gate [expr {$xr - $PIN}] $gy1 $xr $gy2 \
                               vin $xl $vin_y1 $xr $vin_y2 vout $xl $vout_y1 $xr $vout_y2] {
    puts [format "pin %-5s metal4 %8.3f %8.3f %8.3f %8.3f" $net $x1 $y1 $x2 $y2]
}
gds write $out_dir/boglet_pass.gds
puts "wrote $out_dir/boglet_pass.gds"
quit -noprompt
