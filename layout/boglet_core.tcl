# ============================================================================
# boglet_core.tcl  Layout of the regulator core
# ============================================================================
# Devices come from the kit's generators; the wiring is drawn here. A spine
# of vertical metal4 tracks runs on the left. Each island is one row of
# devices of one type in one guard ring, with gates contacted at the top,
# and has a band of metal3 rails below it (sources, ring tie) and above it
# (drains, gates). Terminals rise on metal2 to their rails, and the rail of
# a net that leaves its island runs to the net's spine track. The MIM
# columns sit below the islands with a band of their own. Units are um.

set out_dir build/layout
file mkdir $out_dir
file mkdir $out_dir/cells
random seed 1
snap internal
load boglet_core -silent
cellname filepath boglet_core $out_dir/cells
box values 0 0 0 0

# ---------------------------------------------------------------- geometry
proc i {x} {expr {int(round($x * 200.0))}}
proc paint_um {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
               [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# rectangle of width w centred on a horizontal or vertical segment
proc hseg {layer x1 x2 y w} {paint_um $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]}
proc vseg {layer x y1 y2 w} {paint_um $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2}
proc pad {layer x y wx wy} {
    paint_um $layer [expr {$x-$wx/2.}] [expr {$y-$wy/2.}] [expr {$x+$wx/2.}] [expr {$y+$wy/2.}]
}
# contacts, with the directional enclosures of the kit's rules, centred on
# a 10 nm grid (Magic wrote no cut for a via centred on an odd 5 nm step)
proc g10 {v} {expr {round($v * 100.0) / 100.0}}
proc mcon {x y} {set x [g10 $x]; set y [g10 $y]; pad li $x $y 0.17 0.17; pad m1 $x $y 0.23 0.29; pad mcon $x $y 0.17 0.17}
proc via1 {x y} {set x [g10 $x]; set y [g10 $y]; pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26}
proc via2 {x y} {set x [g10 $x]; set y [g10 $y]; pad m2 $x $y 0.28 0.37; pad m3 $x $y 0.33 0.33; pad via2 $x $y 0.28 0.28}
proc via3 {x y} {set x [g10 $x]; set y [g10 $y]; pad m3 $x $y 0.32 0.38; pad m4 $x $y 0.33 0.33; pad via3 $x $y 0.32 0.32}

set RISER 0.30 ;# metal2 riser width
set RAIL  0.50 ;# metal3 rail width
set RAILP 1.00 ;# metal3 rail pitch
set TRACK 0.60 ;# metal4 spine track width
set TRACKP 1.20

# ---------------------------------------------------------- kit devices
# Place a generated cell with its lower left at (x, y) and return the
# rectangles of its layers in the top cell's coordinates.
proc gen {inst device x y params} {
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$device $inst {*}$params
    select cell $inst
    set bb [box values]
    set def [instance list celldef]
    # read the generated cell back for its geometry
    load $def -silent
    select top cell
    set cb [box values]
    set f $::out_dir/cells/$def.mag
    save $f
    load boglet_core -silent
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

# ------------------------------------------------------------ the netlist
# Terminal requests: band (lo or hi of an island, or the cap band), net, x,
# and the y where the metal2 riser starts.
set requests {}
proc request {band net x y {layer m2}} {lappend ::requests [list $band $net [g10 $x] $y $layer]}

# One MOS of nf fingers, total width w as in the schematic. Sources are
# the even diffusion stripes, drains the odd ones. Drains and the gate go
# to the band on the gate's side (above, or below when flipped), sources
# to the other; the gate strap runs along the poly contacts to a riser
# left of the device.
proc mos {gateband srcband flip inst device w l nf d g s x y} {
    set wf [expr {double($w) / $nf}]
    set contacts [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set r [gen $inst $device [expr {$x + 0.8}] $y \
        [list w $wf l $l nf $nf guard 0 {*}$contacts viagate 0 viasrc 100 viadrn 100]]
    # diffusion stripes from the li-to-metal1 contacts, left to right
    set stripes {}
    foreach rc [dict get $r viali] {
        lassign $rc x1 y1 x2 y2
        set xc [expr {($x1+$x2)/2.}]
        set k [format %.3f $xc]
        if {![info exists lo($k)] || $y1 < $lo($k)} {set lo($k) $y1}
        if {![info exists hi($k)] || $y2 > $hi($k)} {set hi($k) $y2}
    }
    foreach k [lsort -real [array names lo]] {lappend stripes [list $k $lo($k) $hi($k)]}
    if {[llength $stripes] != $nf + 1} {error "$inst: [llength $stripes] stripes for nf=$nf"}
    set n 0
    foreach st $stripes {
        lassign $st xs ys1 ys2
        set bottom [expr {$ys1 + 0.16}]
        set top [expr {$ys2 - 0.16}]
        set yd [expr {$flip ? $bottom : $top}]
        set ys [expr {$flip ? $top : $bottom}]
        if {$n % 2 == 0} {
            via1 $xs $ys
            request $srcband $s $xs $ys
        } else {
            via1 $xs $yd
            request $gateband $d $xs $yd
        }
        incr n
    }
    # gate
    set gy1 1e9; set gy2 -1e9; set gx2 -1e9
    foreach rc [dict get $r polycont] {
        lassign $rc x1 y1 x2 y2
        set gy1 [expr {min($gy1,$y1)}]; set gy2 [expr {max($gy2,$y2)}]
        set gx2 [expr {max($gx2,$x2)}]
    }
    set gy [expr {($gy1+$gy2)/2.}]
    set xg [expr {$x + 0.3}]
    paint_um li [expr {$xg - 0.085}] [expr {$gy - 0.085}] $gx2 [expr {$gy + 0.085}]
    mcon $xg $gy
    via1 $xg $gy
    request $gateband $g $xg $gy
    lassign [lindex [dict get $r bbox] 0] bx1 by1 bx2 by2
    return [list $bx2 $by1 $by2]
}

# A high-resistance poly resistor of n vertical segments of length l in
# series, joined on metal1 at alternate ends; both ends at the bottom.
proc res {loband inst l n a b x y} {
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set r [gen ${inst}_$k sky130_fd_pr__res_high_po_0p69 $x $y [list l $l guard 0]]
        set yb 1e9; set yt -1e9; set xc 0
        foreach rc [dict get $r viali] {
            lassign $rc x1 y1 x2 y2
            set xc [expr {($x1+$x2)/2.}]
            set yb [expr {min($yb,($y1+$y2)/2.)}]; set yt [expr {max($yt,($y1+$y2)/2.)}]
        }
        lappend ends [list $xc $yb $yt]
        lassign [lindex [dict get $r bbox] 0] bx1 by1 bx2 by2
        set x [expr {$bx2 + 1.2}]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lindex $ends $k] xa ya1 ya2
        lassign [lindex $ends [expr {$k+1}]] xb yb1 yb2
        set yj [expr {$k % 2 == 0 ? $ya2 : $ya1}]
        hseg m1 $xa $xb $yj 0.5
    }
    lassign [lindex $ends 0] x0 y01 y02
    lassign [lindex $ends end] x1 y11 y12
    foreach {xe ye net} [list $x0 $y01 $a $x1 $y11 $b] {
        via1 $xe $ye
        request $loband $net [g10 $xe] $ye
    }
    if {$n % 2 != 0} {error "$inst: an even number of segments puts both ends at the bottom"}
    return [list $bx2 $by1 $by2]
}

# ----------------------------------------------------------------- islands
# An island is one row of devices of one type in one guard ring, with a
# band of rails below and above. Each device is
#   {inst device w l nf drain gate source}
# and a gap of {gap um} adds space (a ring tie or a symmetry axis).
set XI 0.0       ;# left edge of the islands
set ycur 0.0     ;# bottom of the next island's lower band
set bandy [dict create]

proc uniq {l} {set o {}; foreach e $l {if {[lsearch -exact $o $e] < 0} {lappend o $e}}; return $o}

proc island {name type devices {flip 0} {share ""} {last {}}} {
    global XI ycur RAILP bandy
    set tie [expr {$type eq "p" ? "vin" : "vss"}]
    # nets of the band below and the band above
    set lo {}; set hi {}
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} continue
        lassign $d inst dev w l nf dn gn sn
        if {$dev eq "res"} {lappend lo $dn $sn; continue}
        if {$flip} {lappend lo $dn $gn; lappend hi $sn} else {lappend lo $sn; lappend hi $dn $gn}
    }
    if {$flip} {lappend hi $tie} else {set lo [linsert $lo 0 $tie]}
    set lo [uniq $lo]; set hi [uniq $hi]
    # nets that the island above shares go to the top of the upper band, in
    # the order given; a supply named there is a shield rail between them
    set first {}
    foreach n $hi {if {[lsearch -exact $last $n] < 0} {lappend first $n}}
    set shields {}
    foreach n $last {
        if {[lsearch -exact $hi $n] < 0 && $n in {vss vin}} {lappend shields $n}
    }
    set hi [concat $first [lmap n $last {expr {[lsearch -exact $hi $n] >= 0 || $n in {vss vin} ? $n : [continue]}}]]
    # lower band: a new one, or the upper band of the island below, shared
    set loband [expr {$share eq "" ? "$name.lo" : $share}]
    set base [expr {$share eq "" ? $ycur + 0.5 : $ycur - 0.5}]
    set k 0
    foreach n $lo {
        if {[dict exists $bandy $loband $n]} continue
        dict set bandy $loband $n [expr {$base + $k * $RAILP}]
        incr k
    }
    set ring_y1 [expr {$base + $k * $RAILP + 1.0}]
    set y0 [expr {$ring_y1 + 0.9}]
    set x [expr {$XI + 0.6}]
    set top $y0
    set hiband $name.hi
    set gateband [expr {$flip ? $loband : $hiband}]
    set srcband [expr {$flip ? $hiband : $loband}]
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} {set x [expr {$x + [lindex $d 1]}]; continue}
        lassign $d inst dev w l nf dn gn sn
        if {$dev eq "res"} {
            lassign [res $loband $inst $l $nf $dn $sn $x $y0] xe yb yt
        } else {
            lassign [mos $gateband $srcband $flip $inst $dev $w $l $nf $dn $gn $sn $x $y0] xe yb yt
        }
        set x [expr {$xe + 0.5}]
        set top [expr {max($top, $yt)}]
    }
    set ring_x2 [expr {$x + 0.4}]
    set ring_y2 [expr {$top + 0.7}]
    ring $type $XI $ring_y1 $ring_x2 $ring_y2
    # tie the ring to its rail at both ends of the side that faces it
    set ty [expr {$flip ? $ring_y2 : $ring_y1}]
    foreach tx [list [expr {$XI + 0.35}] [expr {$ring_x2 - 0.35}]] {
        via1 $tx $ty
        request [expr {$flip ? $hiband : $loband}] $tie $tx $ty
    }
    # upper band
    set k 0
    foreach n $hi {dict set bandy $hiband $n [expr {$ring_y2 + 1.0 + $k * $RAILP}]; incr k}
    foreach n $shields {
        set yr [dict get $bandy $hiband $n]
        request $hiband $n [expr {$ring_x2 + 1.0}] $yr
    }
    set ycur [expr {$ring_y2 + 1.0 + $k * $RAILP + 0.5}]
}

# guard ring from the kit's ring procedure, on the box's edges
proc ring {type x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    if {$type eq "p"} {
        sky130::guard_ring_draw nsc nsd
        paint_um nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
    } else {
        sky130::guard_ring_draw psc psd
    }
    # metal1 strap over the whole ring, contacted all along
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_um m1 [expr {$a-0.16}] [expr {$b-0.16}] [expr {$c+0.16}] [expr {$d+0.16}]
        if {$a == $c} {
            paint_um mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$a+0.085}] [expr {$d-0.3}]
        } else {
            paint_um mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$b+0.085}]
        }
    }
}

# ---------------------------------------------------------------- routing
# Every band's rails, the risers to them, and the spine.
set ports {vin vss vref fb gate vout}
proc route {} {
    global requests bandy ports XI RISER RAIL TRACK TRACKP
    # a net leaves its band if it has requests in two bands or is a port
    set bands [dict create]
    foreach r $requests {
        lassign $r band net
        dict set bands $net $band 1
    }
    set spine {}
    foreach net [dict keys $bands] {
        if {[dict size [dict get $bands $net]] > 1 || [lsearch $ports $net] >= 0} {lappend spine $net}
    }
    # The boost's small-current nodes nearest the islands, so that their
    # rails are short, with the supplies between the two most sensitive.
    # The reference's lines go last, away from gate, tail and vout, whose
    # swing at start-up coupled into nbias and started the reference
    # without its injector.
    set first {x_droop vss x_pull vin x_dzd x_coupled x_rise x_hold x_trig
               x_ceil x_rgate x_gbias x_rbias x_rrep gate a_diode a_buf
               a_bufd a_buf2 a_bufd2 a_rep a_vcn a_share tail fb vref vout
               b_rdrain b_sense b_vcas s_hold b_src nbias pbias}
    set rest {}
    foreach net [lsort $spine] {if {[lsearch -exact $first $net] < 0} {lappend rest $net}}
    set spine {}
    foreach net [concat $first $rest] {
        if {[dict exists $bands $net] && ([dict size [dict get $bands $net]] > 1 || [lsearch $ports $net] >= 0)} {
            lappend spine $net
        }
    }
    set k 0
    puts "spine: $spine"
    foreach net $spine {
        dict set ::trackx $net [expr {$XI - 1.5 - $k * $TRACKP}]
        incr k
    }
    # risers that meet a band from below and from above must not overlap
    foreach r $requests {
        lassign $r band net x y layer
        set yr [dict get $bandy $band $net]
        dict lappend risers $band [list $x [expr {min($y,$yr)}] [expr {max($y,$yr)}] $net]
    }
    dict for {band list} $risers {
        foreach a $list {
            foreach b $list {
                lassign $a xa a1 a2 na; lassign $b xb b1 b2 nb
                set dx [expr {abs($xa - $xb)}]
                set near [expr {$dx < 0.45 && $a1 < $b2 + 0.4 && $b1 < $a2 + 0.4}]
                if {$near && $na < $nb} {
                    lappend clash "$na and $nb at x = $xa in $band"
                }
            }
        }
    }
    if {[info exists clash]} {error "risers overlap: [join $clash {; }]"}
    # risers and rail extents
    set ext [dict create]
    set vias [dict create]
    foreach r $requests {
        lassign $r band net x y layer
        if {![dict exists $bandy $band $net]} {error "no rail for $net in $band"}
        set yr [dict get $bandy $band $net]
        if {$layer eq "m4"} {
            vseg m4 $x $y $yr $TRACK
            via3 $x $yr
        } else {
            vseg m2 $x $y $yr $RISER
            # a riser of the same net that meets the rail close by, from the
            # other side, shares its via through a metal2 bridge
            set near ""
            if {[dict exists $vias "$band $net"]} {
                foreach x0 [dict get $vias "$band $net"] {
                    if {abs($x - $x0) < 0.45} {set near $x0}
                }
            }
            if {$near eq ""} {
                via2 $x $yr
                dict lappend vias "$band $net" $x
            } elseif {$near != $x} {
                paint_um m2 [expr {min($x,$near) - 0.14}] [expr {$yr - 0.185}] \
                            [expr {max($x,$near) + 0.14}] [expr {$yr + 0.185}]
            }
        }
        set key [list $band $net]
        if {[dict exists $ext $key]} {
            lassign [dict get $ext $key] a b
            dict set ext $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set ext $key [list $x $x]
        }
    }
    set ylo [dict create]; set yhi [dict create]
    dict for {key span} $ext {
        lassign $key band net
        lassign $span a b
        set yr [dict get $bandy $band $net]
        if {[lsearch $spine $net] >= 0} {
            set a [dict get $::trackx $net]
            via3 $a $yr
            if {![dict exists $ylo $net] || $yr < [dict get $ylo $net]} {dict set ylo $net $yr}
            if {![dict exists $yhi $net] || $yr > [dict get $yhi $net]} {dict set yhi $net $yr}
        }
        hseg m3 [expr {$a - 0.25}] [expr {$b + 0.25}] $yr $RAIL
    }
    foreach net $spine {
        set xt [dict get $::trackx $net]
        vseg m4 $xt [expr {[dict get $ylo $net] - 0.4}] [expr {[dict get $yhi $net] + 0.4}] $TRACK
        dict set ::spinetop $net [expr {[dict get $yhi $net] + 0.4}]
    }
}

# ------------------------------------------------------------- capacitors
# A column of n MIM units, the top plates joined down the middle and the
# bottom plates (metal3, taken up to metal4 on the right) joined on the
# right. Each plate rises on metal4 to the capacitor band above.
proc mim {name w l n top bot x y} {
    set r [gen $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l nx 1 ny $n]]
    set tx1 1e9; set tx2 -1e9; set ty 0
    foreach rc [dict get $r mimcapcontact] {
        lassign $rc x1 y1 x2 y2
        set tx1 [expr {min($tx1,$x1)}]; set tx2 [expr {max($tx2,$x2)}]; set ty [expr {max($ty,$y2)}]
    }
    set bx 0; set by 0
    foreach rc [dict get $r via3] {
        lassign $rc x1 y1 x2 y2
        set bx [expr {($x1+$x2)/2.}]; set by [expr {max($by,$y2)}]
    }
    request caps.hi $top [expr {($tx1+$tx2)/2.}] [expr {$ty - 0.5}] m4
    request caps.hi $bot $bx [expr {$by - 0.3}] m4
    lassign [lindex [dict get $r bbox] 0] bx1 by1 bx2 by2
    return [list $bx2 $by2]
}

# ============================================================================
# The core
# ============================================================================
# Net names follow circuit/boglet_core.sp; a block's inner nets carry its
# prefix (a_ amplifier, b_ bias, x_ boost, s_ start-up).

# ------------------------------------------------------------- capacitors
# Bottom plates, the larger parasitic, on the low-impedance node: vout or
# vin, or vss for the hold capacitors.
set cx $XI
set ch -1e9
foreach {name w l n top bot what} {
    x_cb 27 28 4 x_coupled vout "Cb, 4 x 1.51 pF, droop detector"
    x_cr 27 28 4 x_rise    vout "Cr, 4 x 1.51 pF, rise detector"
    a_cc 27 28 2 gate      vout "Cc1, 2 x 1.51 pF, Miller capacitor"
    a_cb 27 28 2 a_buf     vout "Cc2, 2 x 1.51 pF, into the loop buffer"
    a_cf 27 28 4 a_buf2    vin  "Cff, 4 x 1.51 pF, from vin"
    x_ch 27 28 1 x_hold    vss  "Ch, 1.5 pF, the bleeder's hold capacitor"
    x_cv 20 20 1 x_hold    vout "0.8 pF from vout into hold"
    s_ch 8  8  1 s_hold    vss  "130 fF, the start-up's hold capacitor"
} {
    lassign [mim $name $w $l $n $top $bot $cx 0] cx cy
    set cx [expr {$cx + 2}]
    set ch [expr {max($ch,$cy)}]
}
set k 0
foreach n {gate a_buf a_buf2 vout vin vss x_coupled x_rise x_hold s_hold} {
    dict set bandy caps.hi $n [expr {$ch + 2.0 + $k * $RAILP}]
    incr k
}
set ycur [expr {$ch + 2.0 + $k * $RAILP + 1.0}]

# Islands from the capacitors up: the boost, whose detector and hold nodes
# are the most sensitive to wire capacitance, sits next to its capacitors.
# ----------------------------------------------------------------- boost
# Droop side: the detector and the pull-down mirror nearest the spine, the
# dead zone copy xn60 (3 units) beside the detector diode xn2, then the
# detector's stacked bias diodes. The nets shared with the pfet island above
# take the top of the upper band, x_droop between vss and vin.
set X60 {sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_dzd x_coupled vss}
island x_droop n [list \
    {x_xn1 sky130_fd_pr__nfet_01v8_lvt 8 2 1 x_droop x_gbias x_coupled} \
    {x_xn15 sky130_fd_pr__nfet_01v8 0.7 0.5 1 x_pull x_pull vss} \
    {x_xn16 sky130_fd_pr__nfet_01v8 3 0.5 1 gate x_pull vss} \
    {x_xn17 sky130_fd_pr__nfet_01v8 0.7 0.5 1 tail x_pull vss} \
    {x_xn24 sky130_fd_pr__nfet_01v8_lvt 1.6 2 1 x_pull nbias vss} \
    [list x_xn60a {*}$X60] \
    {x_xn2 sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_coupled x_coupled vss} \
    [list x_xn60b {*}$X60] [list x_xn60c {*}$X60] \
    {x_xn61 sky130_fd_pr__nfet_01v8_lvt 20 1 1 x_dzd x_hold vss} \
    {x_xn8 sky130_fd_pr__nfet_01v8_lvt 8 2 1 x_gbias x_gbias x_rbias} \
    {x_xn9 sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_rbias x_rbias vss}] 0 "" {x_pull x_dzd x_hold x_gbias vss x_droop vin}

# The boost's pfets between its two nmos islands, the droop mirror nearest
# the spine. The island is flipped, gates and drains down, and shares its
# lower band with the droop island's upper one, so that x_droop, x_pull
# and x_dzd each run on one short rail and never reach the spine. The gap
# keeps its risers clear of those that come up from the droop island.
island x_pmos p {
    {gap 0.3}
    {x_xp11 sky130_fd_pr__pfet_01v8_lvt 1.4 0.7 1 x_droop x_droop vin}
    {x_xp12 sky130_fd_pr__pfet_01v8_lvt 5.6 0.7 1 x_pull x_droop vin}
    {x_xp10 sky130_fd_pr__pfet_01v8_lvt 1 1 1 x_droop x_dzd vin}
    {x_xp60 sky130_fd_pr__pfet_01v8_lvt 1 1 1 x_dzd x_dzd vin}
    {x_xp3 sky130_fd_pr__pfet_01v8_lvt 4 3 1 x_gbias pbias vin}
    {x_xp50 sky130_fd_pr__pfet_01v8_lvt 0.42 20 1 x_rgate pbias vin}
    {x_xp40 sky130_fd_pr__pfet_01v8 1 1 1 x_trig x_trig vin}
    {x_xp41 sky130_fd_pr__pfet_01v8_lvt 2.4 3 1 x_trig pbias vin}
    {x_xp43 sky130_fd_pr__pfet_01v8_lvt 48 3 4 x_ceil pbias vin}
    {x_xp42 sky130_fd_pr__pfet_01v8 1 1 1 x_hold x_trig x_ceil}
} 1 x_droop.hi


# Release side: follower and diode matched to the replica stack, the
# trigger xn40 (8 units) centred on the rise diode xn50, the hold diode
# and sink.
set X40 {sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_trig x_rise vss}
island x_rise n [list \
    {x_xn52 sky130_fd_pr__nfet_01v8_lvt 2 2 1 x_rgate x_rgate x_rrep} \
    {x_xn51 sky130_fd_pr__nfet_01v8_lvt 2 2 1 vin x_rgate x_rise} \
    {x_xn53 sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_rrep x_rrep vss} \
    [list x_xn40a {*}$X40] [list x_xn40b {*}$X40] [list x_xn40c {*}$X40] [list x_xn40d {*}$X40] \
    {x_xn50 sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_rise x_rise vss} \
    [list x_xn40e {*}$X40] [list x_xn40f {*}$X40] [list x_xn40g {*}$X40] [list x_xn40h {*}$X40] \
    {x_xn44 sky130_fd_pr__nfet_01v8_lvt 0.42 4 1 x_hold nbias vss}]

# Bleeder and its mirror: the hold diode xn41 and the tail share xn43 sit
# beside the bleeder's 24 fingers of 25 um.
island x_bleed n {
    {x_xn41 sky130_fd_pr__nfet_01v8_lvt 0.5 1 1 x_hold x_hold vss}
    {x_xn43 sky130_fd_pr__nfet_01v8_lvt 12 1 1 tail x_hold vss}
    {x_xn42 sky130_fd_pr__nfet_01v8_lvt 600 1 24 vout x_hold vss}
}

# ------------------------------------------------------------- amplifier
# Input pair, 4 + 4 units of 5/1 in ABBA ABBA about one axis, with a
# shorted dummy at each end.
set A {sky130_fd_pr__nfet_01v8_lvt 5 1 1 a_diode fb tail}
set B {sky130_fd_pr__nfet_01v8_lvt 5 1 1 gate vref tail}
set D {sky130_fd_pr__nfet_01v8_lvt 5 1 1 vss vss vss}
island a_pair n [list \
    [list a_dn1 {*}$D] [list a_xn1a {*}$A] [list a_xn2a {*}$B] [list a_xn2b {*}$B] \
    [list a_xn1b {*}$A] [list a_xn1c {*}$A] [list a_xn2c {*}$B] [list a_xn2d {*}$B] \
    [list a_xn1d {*}$A] [list a_dn2 {*}$D]]

# Buffers, each beside its diode-side copy in mirrored order, dummies at
# the ends. The loop buffer's island also holds the bias stack, drawn as
# the buffer is.
set N {sky130_fd_pr__nfet_01v8_lvt 32 2 4}
set D {sky130_fd_pr__nfet_01v8_lvt 8 2 1 vss vss vss}
island a_loop n [list \
    [list a_dn3 {*}$D] \
    [list a_xn4 {*}$N a_buf a_buf vss] [list a_xn3 {*}$N gate a_vcn a_buf] \
    [list a_xn5 {*}$N a_diode a_vcn a_bufd] [list a_xn6 {*}$N a_bufd a_bufd vss] \
    [list a_xn11 {*}$N a_vcn a_vcn a_rep] [list a_xn12 {*}$N a_rep a_rep vss] \
    [list a_dn4 {*}$D]]
island a_supply n [list \
    [list a_dn5 {*}$D] \
    [list a_xn8 {*}$N a_buf2 a_buf2 vss] [list a_xn7 {*}$N gate a_vcn a_buf2] \
    [list a_xn9 {*}$N a_diode a_vcn a_bufd2] [list a_xn10 {*}$N a_bufd2 a_bufd2 vss] \
    [list a_dn6 {*}$D]]

# Mirror, 2 + 2 units of 9/4.5 in ABBA, dummies at the ends; then the
# buffers' bias sources.
set A {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 a_diode a_diode vin}
set B {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 gate a_diode vin}
set D {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 vin vin vin}
island a_mirror p [list \
    [list a_dp1 {*}$D] [list a_xp1a {*}$A] [list a_xp2a {*}$B] [list a_xp2b {*}$B] \
    [list a_xp1b {*}$A] [list a_dp2 {*}$D] \
    {a_xp3 sky130_fd_pr__pfet_01v8_lvt 2.4 6 1 a_vcn pbias vin} \
    {a_xp4 sky130_fd_pr__pfet_01v8_lvt 8 2 1 a_share a_share vin} \
    {a_xp5 sky130_fd_pr__pfet_01v8_lvt 4 2 1 a_vcn a_share vin}]

# ------------------------------------------------------------------ bias
# Reference K = 4 pair, units of 8/2: BBABB about the diode, dummies at the
# ends; then the tail floor, the cascode bias and the sensor mirror, whose
# last output is the amplifier's share of the sensed current.
set A {sky130_fd_pr__nfet_01v8_lvt 8 2 1 nbias nbias vss}
set B {sky130_fd_pr__nfet_01v8_lvt 8 2 1 pbias nbias b_src}
set D {sky130_fd_pr__nfet_01v8_lvt 8 2 1 vss vss vss}
island b_nmos n [list \
    [list b_dn1 {*}$D] [list b_xn2a {*}$B] [list b_xn2b {*}$B] [list b_xn1 {*}$A] \
    [list b_xn2c {*}$B] [list b_xn2d {*}$B] [list b_dn2 {*}$D] \
    {b_xn3 sky130_fd_pr__nfet_01v8_lvt 8 2 1 tail nbias vss} \
    {b_xn4 sky130_fd_pr__nfet_01v8_lvt 3.2 2 1 b_vcas nbias vss} \
    {b_xn7 sky130_fd_pr__nfet_01v8_lvt 2 1 1 b_vcas b_sense vss} \
    {b_xn5 sky130_fd_pr__nfet_01v8_lvt 4 1 1 b_sense b_sense vss} \
    {b_xn6 sky130_fd_pr__nfet_01v8_lvt 4 1 1 tail b_sense vss} \
    {a_xn13 sky130_fd_pr__nfet_01v8_lvt 0.5 1 1 a_share b_sense vss}]

# Reference resistor, 6 x 35 um of 0.69 um high-resistance poly.
island b_res n {{b_xr1 res 0 35 6 b_src 0 vss}}

# Reference mirror, sensor replica (gate vertical, the orientation that the
# generator gives the pass array's fingers), its cascode and the cascode's
# bias diode.
island b_pmos p {
    {b_xp1 sky130_fd_pr__pfet_01v8_lvt 4 3 1 nbias pbias vin}
    {b_xp2 sky130_fd_pr__pfet_01v8_lvt 4 3 1 pbias pbias vin}
    {b_xp3 sky130_fd_pr__pfet_01v8_lvt 10 0.5 1 b_vcas b_vcas vout}
    {b_xp4 sky130_fd_pr__pfet_01v8 4.2 0.18 1 b_rdrain gate vin}
    {b_xp5 sky130_fd_pr__pfet_01v8_lvt 20 0.5 2 b_sense b_vcas b_rdrain}
}

# -------------------------------------------------------------- start-up
island s_pmos p {
    {s_xp1 sky130_fd_pr__pfet_01v8_lvt 0.42 4 1 s_hold pbias vin}
    {s_xp2 sky130_fd_pr__pfet_01v8 1 1 1 nbias s_hold vin}
}
island s_nmos n {
    {s_xn1 sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 s_hold vss vss}
}

route

# ------------------------------------------------------------------ ports
# Each port's track climbs above the islands and steps right to a pin on
# the top edge. The rightmost track steps lowest and goes farthest, so the
# steps never cross another port's track.
set order [lsort -real -decreasing -index 1 [lmap p $ports {list $p [dict get $trackx $p]}]]
set ystep [expr {$ycur + 2.0}]
set ytop [expr {$ystep + 2.0 * [llength $ports] + 2.0}]
set xpin [expr {$XI + 4.0 * [llength $ports]}]
foreach entry $order {
    lassign $entry p xt
    set wide [expr {$p in {vin vss} ? 2.0 : 1.0}]
    vseg m4 $xt [dict get $::spinetop $p] [expr {$ystep + 0.6}] $TRACK
    hseg m4 [expr {$xt - 0.3}] [expr {$xpin + $wide / 2}] $ystep 1.2
    vseg m4 $xpin [expr {$ystep - 0.6}] $ytop $wide
    box values [i [expr {$xpin - $wide / 2}]] [i [expr {$ytop - 2.0}]] \
               [i [expr {$xpin + $wide / 2}]] [i $ytop]
    label $p c metal4
    port make
    set ystep [expr {$ystep + 2.0}]
    set xpin [expr {$xpin - 4.0}]
}

# The reference's drop, which the start-up benches read, labelled so that
# a copy with a planted fault can still be probed there
set xt [dict get $trackx b_src]
set yt [dict get $::spinetop b_src]
box values [i [expr {$xt - 0.3}]] [i [expr {$yt - 0.6}]] [i [expr {$xt + 0.3}]] [i $yt]
label xbias_src c metal4

select top cell
puts "core bbox: [box values]"
gds write $out_dir/boglet_core.gds
puts "wrote $out_dir/boglet_core.gds"
quit -noprompt
