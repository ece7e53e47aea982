# ============================================================================
# boglet_core.tcl  Layout of the regulator core
# ============================================================================

set out_dir build/layout
file mkdir $out_dir
file mkdir $out_dir/cells
random seed 1
snap internal
load boglet_core -silent
cellname filepath boglet_core $out_dir/cells
box values 0 0 0 0

# ============================================================================
# Geometry
# ============================================================================
# Units are um. Every via is centred on a 10 nm grid, because Magic writes
# no cut for a via centred on an odd 5 nm step.

set cell_name boglet_core
source layout/kit_device.tcl

proc hseg {layer x1 x2 y w} {paint_um $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]}
proc vseg {layer x y1 y2 w} {paint_um $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2}

# via array over a rectangle, both metals 0.05 um beyond it
proc cuts {via x1 y1 x2 y2} {
    foreach m [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $via] {
        paint_um $m [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    }
    paint_um $via [g10 $x1] [g10 $y1] [g10 $x2] [g10 $y2]
}

# ============================================================================
# Kit devices
# ============================================================================

# One MOS of nf fingers, total width w. Sources are the even diffusion
# stripes and leave downwards, drains and the gate leave upwards, or the
# other way round in a flipped row. A heavy device gets four via1 cuts on
# each stripe and a 0.6 um riser; "cuts" gives the cuts alone.
proc mos {inst device w l nf d g s x y heavy flip} {
    set wf [expr {double($w) / $nf}]
    set contacts [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set r [gen $inst $device [expr {$x + 0.8}] $y \
        [list w $wf l $l nf $nf guard 0 {*}$contacts viagate 0 viasrc 100 viadrn 100]]
    foreach rc [dict get $r viali] {
        lassign $rc x1 y1 x2 y2
        set k [format %.3f [expr {($x1+$x2)/2.}]]
        if {![info exists lo($k)] || $y1 < $lo($k)} {set lo($k) $y1}
        if {![info exists hi($k)] || $y2 > $hi($k)} {set hi($k) $y2}
    }
    set stripes [lsort -real [array names lo]]
    if {[llength $stripes] != $nf + 1} {error "$inst: [llength $stripes] stripes for nf=$nf"}
    set terms {}
    set n 0
    foreach k $stripes {
        set xs [g10 $k]
        set length [expr {min(1.4, $hi($k) - $lo($k) - 0.1)}]
        set down [expr {($n % 2 == 0) != $flip}]
        set net [expr {$n % 2 == 0 ? $s : $d}]
        set band [expr {$down ? "lo" : "hi"}]
        if {$heavy eq ""} {
            set yt [expr {$down ? $lo($k) + 0.16 : $hi($k) - 0.16}]
            via1 $xs $yt
        } else {
            set yt [g10 [expr {$down ? $lo($k) + 0.05 : $hi($k) - 0.05}]]
            set ye [expr {$down ? $yt + $length : $yt - $length}]
            cuts via1 [expr {$xs-0.13}] [expr {min($yt,$ye)}] [expr {$xs+0.13}] [expr {max($yt,$ye)}]
        }
        lappend terms [list $band $net $xs $yt [expr {$heavy eq "heavy"}]]
        incr n
    }
    # gate strap along the poly contacts to a riser left of the device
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
    lappend terms [list [expr {$flip ? "lo" : "hi"}] $g [g10 $xg] $gy 0]
    lassign [lindex [dict get $r bbox] 0] bx1 by1 bx2 by2
    return [list $terms $bx2 $by2]
}

# High-resistance poly resistor of n vertical segments in series, joined
# on metal1 at alternate ends, so that both ends are at the bottom.
proc res {inst l n a b x y} {
    if {$n % 2 != 0} {error "$inst: an odd number of segments"}
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set r [gen ${inst}_$k sky130_fd_pr__res_high_po_0p69 $x $y [list l $l guard 0]]
        set yb 1e9; set yt -1e9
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
        lassign [lindex $ends [expr {$k+1}]] xb
        hseg m1 $xa $xb [expr {$k % 2 == 0 ? $ya2 : $ya1}] 0.5
    }
    set terms {}
    foreach e [list [lindex $ends 0] [lindex $ends end]] net [list $a $b] {
        lassign $e xe ye
        via1 [g10 $xe] $ye
        lappend terms [list lo $net [g10 $xe] $ye 0]
    }
    return [list $terms $bx2 $by2]
}

# guard ring from the kit's ring procedure, strapped on metal1 all round
proc ring {type x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    if {$type eq "p"} {
        sky130::guard_ring_draw nsc nsd
        paint_um nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
    } else {
        sky130::guard_ring_draw psc psd
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_um m1 [expr {$a-0.16}] [expr {$b-0.16}] [expr {$c+0.16}] [expr {$d+0.16}]
        if {$a == $c} {
            paint_um mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$a+0.085}] [expr {$d-0.3}]
        } else {
            paint_um mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$b+0.085}]
        }
    }
}

# ============================================================================
# Levels and wiring
# ============================================================================
# A level is one or more guard rings side by side, with a band of metal3
# rails below (sources, ring ties) and above (drains, gates). Each rail is
# named in the level's lists, bottom up, as a net or {net width}; two rails
# of one net get a suffix (vss_1). Rails are known as LEVEL.lo.NET and
# LEVEL.hi.NET. Metal4 trunks join them by name.

set XR 19.0    ;# left edge of the levels and capacitors
set xmax $XR   ;# right end of the levels so far

proc band {key nets y} {
    foreach r $nets {
        lassign $r net w
        if {$w eq ""} {set w 0.5}
        set y [expr {$y + $w / 2.}]
        set ::rail($key.$net) [list [g10 $y] $w {} {}]
        set y [expr {$y + $w / 2. + 0.5}]
    }
    return $y
}

# Risers from the terminals to their rails, then the rails over the span of
# their terminals (a rail without terminals, a shield, spans the level). A
# band can be met from below and from above, so risers of other nets that
# would overlap there are an error.
proc wire {terms xa xb {layer m2}} {
    set bands {}
    set clash {}
    foreach t $terms {
        lassign $t band net x y heavy
        set k $band.$net
        if {![info exists ::rail($k)]} {error "no rail $k"}
        lassign $::rail($k) yr w a b
        set y1 [expr {min($y,$yr)}]; set y2 [expr {max($y,$yr)}]
        set rw [expr {$heavy ? 0.6 : 0.3}]
        foreach other [expr {[info exists ::risers($band)] ? $::risers($band) : {}}] {
            lassign $other xo o1 o2 no ow
            if {$no ne $net && abs($xo - $x) < ($rw + $ow) / 2. + 0.2 && $o1 < $y2 + 0.3 && $y1 < $o2 + 0.3} {
                lappend clash "$net and $no at x = $x"
            }
        }
        lappend ::risers($band) [list $x $y1 $y2 $net $rw]
        if {$layer eq "m4"} {
            vseg m4 $x $y $yr 0.6
            via3 $x $yr
        } elseif {$heavy} {
            if {$w < 1.4} {error "$k is too narrow for a heavy riser"}
            vseg m2 $x $y [expr {$yr + ($yr > $y ? 0.65 : -0.65)}] 0.6
            cuts via2 [expr {$x-0.24}] [expr {$yr-0.55}] [expr {$x+0.24}] [expr {$yr+0.55}]
        } else {
            vseg m2 $x $y $yr 0.3
            via2 $x $yr
        }
        set a [expr {$a eq "" ? $x - 0.3 : min($a, $x - 0.3)}]
        set b [expr {$b eq "" ? $x + 0.3 : max($b, $x + 0.3)}]
        set ::rail($k) [list $yr $w $a $b]
        if {$band ni $bands} {lappend bands $band}
    }
    if {$clash ne ""} {error "risers meet: [join $clash {; }]"}
    foreach band $bands {
        foreach k [array names ::rail $band.*] {
            lassign $::rail($k) yr w a b
            if {$a eq ""} {set a $xa; set b $xb}
            hseg m3 $a $b $yr $w
            set ::rail($k) [list $yr $w $a $b]
        }
    }
}

# A level is drawn on its own lower band, or, flipped (drains and gates
# down), on the upper band of the level below, which its lists then name.
proc level {name y lo hi groups {flip 0}} {
    global XR
    if {$flip} {
        set below $lo
        set ring_y1 $y
    } else {
        set below $name.lo
        set ring_y1 [expr {[band $name.lo $lo [expr {$y + 0.5}]] + 0.5}]
    }
    set y0 [expr {$ring_y1 + 0.9}]
    set terms {}
    set x $XR
    set top $ring_y1
    foreach {type devices} $groups {
        if {$type eq "gap"} {set x [expr {$x + $devices}]; continue}
        set x1 $x
        set x [expr {$x + 0.6}]
        set gtop $y0
        foreach d $devices {
            if {[lindex $d 0] eq "gap"} {set x [expr {$x + [lindex $d 1]}]; continue}
            lassign $d inst dev w l nf dn gn sn heavy
            if {$dev eq "res"} {
                lassign [res $inst $l $nf $dn $sn $x $y0] t xe ye
            } else {
                lassign [mos $inst $dev $w $l $nf $dn $gn $sn $x $y0 $heavy $flip] t xe ye
            }
            set terms [concat $terms $t]
            set x [expr {$xe + 0.5}]
            set gtop [expr {max($gtop, $ye)}]
        }
        set x2 [expr {$x + 0.4}]
        set y2 [expr {$gtop + 0.7}]
        ring $type $x1 $ring_y1 $x2 $y2
        set tie [expr {$type eq "p" ? "vin" : "vss"}]
        set ty [expr {$flip ? $y2 : $ring_y1}]
        foreach tx [list [expr {$x1 + 0.35}] [expr {$x2 - 0.35}]] {
            via1 $tx $ty
            lappend terms [list [expr {$flip ? "hi" : "lo"}] $tie [g10 $tx] $ty 0]
        }
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + 2.5}]
    }
    set end [band $name.hi $hi [expr {$top + 0.75}]]
    set terms [lmap t $terms {lreplace $t 0 0 [expr {[lindex $t 0] eq "lo" ? $below : "$name.hi"}]}]
    wire $terms $XR [expr {$x - 2.5}]
    set ::xmax [expr {max($::xmax, $x - 2.5)}]
    set ::area($name) [list $ring_y1 $top]
    return [expr {$end + 0.5}]
}

# A row of MIM columns, plates rising on metal4 to a band of rails above.
# Each column's top plates are joined down its middle and its bottom plates
# (metal3, taken up to metal4) on its right.
proc caps {name y columns hi} {
    global XR
    set x $XR
    set top $y
    set terms {}
    foreach {inst w l n tnet bnet} $columns {
        # the generator centres the array on the box, so place it again
        # with its lower left at (x, y)
        set params [list w $w l $l nx 1 ny $n]
        set r [gen $inst sky130_fd_pr__cap_mim_m3_1 $x $y $params]
        lassign [lindex [dict get $r bbox] 0] bx1 by1
        select cell $inst
        delete
        set r [gen $inst sky130_fd_pr__cap_mim_m3_1 [expr {2*$x - $bx1}] [expr {2*$y - $by1}] $params]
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
        lappend terms [list hi $tnet [g10 [expr {($tx1+$tx2)/2.}]] [expr {$ty - 0.5}] 0]
        lappend terms [list hi $bnet [g10 $bx] [expr {$by - 0.3}] 0]
        lassign [lindex [dict get $r bbox] 0] bx1 by1 bx2 by2
        set x [expr {$bx2 + 2.0}]
        set top [expr {max($top, $by2)}]
    }
    set end [band $name.hi $hi [expr {$top + 1.5}]]
    wire [lmap t $terms {lreplace $t 0 0 $name.hi}] $XR [expr {$x - 2.0}] m4
    set ::xmax [expr {max($::xmax, $x - 2.0)}]
    return [expr {$end + 0.5}]
}

# Metal4 trunk at x joining rails by name; a number instead of a rail is a
# strap at that height to the pin at the right edge.
proc trunk {x w items} {
    set y1 1e9; set y2 -1e9
    foreach k $items {
        if {[string is double $k]} {
            set yr $k; set rw [expr {min($w, 1.4)}]
            hseg m3 [expr {$x - $w/2.}] [expr {$::XE - 0.05}] $yr $rw
            cuts via3 [expr {$::XE - 1.9}] [expr {$yr - $rw/2. + 0.05}] [expr {$::XE - 0.1}] [expr {$yr + $rw/2. - 0.05}]
        } else {
            lassign $::rail($k) yr rw a b
            paint_um m3 [expr {min($a, $x - $w/2.)}] [expr {$yr - $rw/2.}] \
                        [expr {max($b, $x + $w/2.)}] [expr {$yr + $rw/2.}]
        }
        cuts via3 [expr {$x - $w/2. + 0.05}] [expr {$yr - $rw/2. + 0.05}] \
                  [expr {$x + $w/2. - 0.05}] [expr {$yr + $rw/2. - 0.05}]
        set y1 [expr {min($y1, $yr - $rw/2.)}]
        set y2 [expr {max($y2, $yr + $rw/2.)}]
    }
    vseg m4 $x $y1 $y2 $w
}

# a rail taken straight to the right edge, with cuts up to its pin or none
proc edge {k {tap 1}} {
    lassign $::rail($k) yr rw a b
    hseg m3 $a [expr {$::XE - 0.05}] $yr $rw
    if {$tap} {
        cuts via3 [expr {$::XE - 1.9}] [expr {$yr - $rw/2. + 0.05}] [expr {$::XE - 0.1}] [expr {$yr + $rw/2. - 0.05}]
    }
}

proc pin {net y1 y2} {
    paint_um m4 [expr {$::XE - 2.0}] $y1 $::XE $y2
    box values [i [expr {$::XE - 2.0}]] [i $y1] [i $::XE] [i $y2]
    label $net c metal4
    port make
}

proc y {k} {lindex $::rail($k) 0}

# local metal4 link between two rails of one net in one level
proc jumper {k1 k2} {
    lassign $::rail($k1) y1 w1 a1 b1
    lassign $::rail($k2) y2 w2 a2 b2
    trunk [g10 [expr {(max($a1,$a2) + min($b1,$b2)) / 2.}]] 0.6 [list $k1 $k2]
}

# ============================================================================
# Capacitors
# ============================================================================
# Net names follow the schematics; a block's inner nets carry its prefix
# (a_ amplifier, b_ bias, x_ boost, s_ start-up). Bottom plates sit on vout
# or vss, and Cff's on vin as its schematic has it.

set y 0.0
set y [caps c1 $y {
    x_cb 27 28 4 x_coupled vout
    x_cr 27 28 4 x_rise    vout
    a_cf 27 28 4 a_buf2    vin
    a_cc 27 28 2 gate      vout
} {vout vin gate a_buf2 x_rise x_coupled}]

set y [caps c2 $y {
    a_cb 27 28 2 a_buf     vout
    x_ch 27 28 1 x_hold    vss
    x_cv 20 20 1 x_hold    vout
    s_ch 8  8  1 s_hold    vss
} {vout vss s_hold x_hold a_buf}]

# ============================================================================
# Boost
# ============================================================================

# Bleeder and its mirror on a level of their own, at its right end next to
# the vss and vout pins, so that the droop side's nodes are not stretched
# to the bleeder's height and its heavy rails stay short
set y [level bleed $y {{vss 3.0}} {{vout 3.0} x_hold tail} {
    gap 84.0
    n {
        {x_xn41 sky130_fd_pr__nfet_01v8_lvt 0.5 1 1 x_hold x_hold vss}
        {x_xn43 sky130_fd_pr__nfet_01v8_lvt 12 1 1 tail x_hold vss}
        {x_xn42 sky130_fd_pr__nfet_01v8_lvt 600 1 24 vout x_hold vss heavy}
    }
}]

# Droop side: the detector and the pull-down mirror, the dead-zone copy xn60
# (3 units) about the detector diode xn2, then the detector's bias diodes.
# Its upper band is shared with the flipped level above, so that the droop
# mirror's nodes each run on one short rail.
set X60 {sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_dzd x_coupled vss}
set y [level boost_low $y {x_rbias x_coupled {vss 3.0}} \
    {{gate 1.4} x_coupled x_rbias tail x_pull x_droop x_dzd x_gbias x_hold
     vss_1 nbias vss_2 pbias vss_3 x_rgate x_trig x_ceil x_rrep x_rise vin} [list \
    n [list \
        {x_xn1 sky130_fd_pr__nfet_01v8_lvt 8 2 1 x_droop x_gbias x_coupled} \
        {x_xn15 sky130_fd_pr__nfet_01v8 0.7 0.5 1 x_pull x_pull vss cuts} \
        {x_xn16 sky130_fd_pr__nfet_01v8 3 0.5 1 gate x_pull vss heavy} \
        {x_xn17 sky130_fd_pr__nfet_01v8 0.7 0.5 1 tail x_pull vss} \
        {x_xn24 sky130_fd_pr__nfet_01v8_lvt 1.6 2 1 x_pull nbias vss} \
        [list x_xn60a {*}$X60] \
        {x_xn2 sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_coupled x_coupled vss} \
        [list x_xn60b {*}$X60] [list x_xn60c {*}$X60] \
        {x_xn61 sky130_fd_pr__nfet_01v8_lvt 20 1 4 x_dzd x_hold vss} \
        {x_xn8 sky130_fd_pr__nfet_01v8_lvt 8 2 1 x_gbias x_gbias x_rbias} \
        {x_xn9 sky130_fd_pr__nfet_01v8_lvt 2 4 1 x_rbias x_rbias vss}]]]

# The boost's pfets, then the release side: follower and replica stack,
# and the trigger xn40 (8 units) about the rise diode xn50 and its replica
# xn53, which sit side by side.
set X40 {sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_trig x_rise vss}
set y [level boost_high $y boost_low.hi {{vin 1.4} vss x_ceil x_rrep x_rise} [list \
    p {
        {gap 0.6}
        {x_xp11 sky130_fd_pr__pfet_01v8_lvt 1.4 0.7 1 x_droop x_droop vin}
        {x_xp12 sky130_fd_pr__pfet_01v8_lvt 5.6 0.7 1 x_pull x_droop vin cuts}
        {x_xp10 sky130_fd_pr__pfet_01v8_lvt 1 1 1 x_droop x_dzd vin}
        {x_xp60 sky130_fd_pr__pfet_01v8_lvt 1 1 1 x_dzd x_dzd vin}
        {x_xp3 sky130_fd_pr__pfet_01v8_lvt 4 3 1 x_gbias pbias vin}
        {x_xp50 sky130_fd_pr__pfet_01v8_lvt 0.42 20 1 x_rgate pbias vin}
        {x_xp40 sky130_fd_pr__pfet_01v8 1 1 1 x_trig x_trig vin}
        {x_xp41 sky130_fd_pr__pfet_01v8_lvt 2.4 3 1 x_trig pbias vin}
        {x_xp43 sky130_fd_pr__pfet_01v8_lvt 48 3 4 x_ceil pbias vin}
        {x_xp42 sky130_fd_pr__pfet_01v8 1 1 1 x_hold x_trig x_ceil}
    } \
    n [list \
        {x_xn52 sky130_fd_pr__nfet_01v8_lvt 2 2 1 x_rgate x_rgate x_rrep} \
        {x_xn51 sky130_fd_pr__nfet_01v8_lvt 2 2 1 vin x_rgate x_rise} \
        [list x_xn40a {*}$X40] [list x_xn40b {*}$X40] [list x_xn40c {*}$X40] [list x_xn40d {*}$X40] \
        {x_xn53 sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_rrep x_rrep vss} \
        {x_xn50 sky130_fd_pr__nfet_01v8_lvt 1 2 1 x_rise x_rise vss} \
        [list x_xn40e {*}$X40] [list x_xn40f {*}$X40] [list x_xn40g {*}$X40] [list x_xn40h {*}$X40] \
        {x_xn44 sky130_fd_pr__nfet_01v8_lvt 0.42 4 1 x_hold nbias vss}]] 1]

# ============================================================================
# Bias and start-up
# ============================================================================
# Reference K = 4 pair, units of 8/2, BBABB about the diode with dummies at
# the ends; tail floor, cascode bias and sensor mirror; the reference
# resistor of 6 x 35 um; the start-up; the reference mirror and the gate
# sensor. The gap puts the sensor at the right end of the widest level, so
# that the replica xp4 is the device nearest the gate pin. The pass array
# abuts the right edge there, and the replica sees the gate and vin that
# the array's nearest fingers see.
set A {sky130_fd_pr__nfet_01v8_lvt 8 2 1 nbias nbias vss}
set B {sky130_fd_pr__nfet_01v8_lvt 8 2 1 pbias nbias b_src}
set D {sky130_fd_pr__nfet_01v8_lvt 8 2 1 vss vss vss}
set y [level bias $y {vout vin b_rdrain vss_1 b_src {vss 1.0}} \
    {gate b_rdrain a_share tail b_vcas b_sense s_hold vss vss_1 nbias vss_2 pbias vss_3} [list \
    n [list \
        [list b_dn1 {*}$D] [list b_xn2a {*}$B] [list b_xn2b {*}$B] [list b_xn1 {*}$A] \
        [list b_xn2c {*}$B] [list b_xn2d {*}$B] [list b_dn2 {*}$D] \
        {b_xn3 sky130_fd_pr__nfet_01v8_lvt 8 2 1 tail nbias vss} \
        {b_xn4 sky130_fd_pr__nfet_01v8_lvt 3.2 2 1 b_vcas nbias vss} \
        {b_xn7 sky130_fd_pr__nfet_01v8_lvt 2 1 1 b_vcas b_sense vss} \
        {b_xn5 sky130_fd_pr__nfet_01v8_lvt 4 1 1 b_sense b_sense vss} \
        {b_xn6 sky130_fd_pr__nfet_01v8_lvt 4 1 1 tail b_sense vss} \
        {a_xn13 sky130_fd_pr__nfet_01v8_lvt 0.5 1 1 a_share b_sense vss}] \
    n {{b_xr1 res 0 35 6 b_src 0 vss}} \
    n {{s_xn1 sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 s_hold vss vss}} \
    p {
        {s_xp1 sky130_fd_pr__pfet_01v8_lvt 0.42 4 1 s_hold pbias vin}
        {s_xp2 sky130_fd_pr__pfet_01v8 1 1 1 nbias s_hold vin}
    } \
    gap 20.8 \
    p {
        {b_xp1 sky130_fd_pr__pfet_01v8_lvt 4 3 1 nbias pbias vin}
        {b_xp2 sky130_fd_pr__pfet_01v8_lvt 4 3 1 pbias pbias vin}
        {b_xp3 sky130_fd_pr__pfet_01v8_lvt 10 0.5 1 b_vcas b_vcas vout}
        {b_xp5 sky130_fd_pr__pfet_01v8_lvt 20 0.5 2 b_sense b_vcas b_rdrain}
        {b_xp4 sky130_fd_pr__pfet_01v8 4.2 0.18 1 b_rdrain gate vin}
    }]]

# ============================================================================
# Amplifier
# ============================================================================
# Buffers, each beside its diode-side copy in mirrored order with dummies
# at the ends, and the bias stack drawn as a buffer. Input pair, 4 + 4
# units of 5/1 in ABBA ABBA about one axis with a dummy at each end, at the
# right end next to the fb and vref pins.
set N {sky130_fd_pr__nfet_01v8_lvt 32 2 4}
set D {sky130_fd_pr__nfet_01v8_lvt 8 2 1 vss vss vss}
set A {sky130_fd_pr__nfet_01v8_lvt 5 1 1 a_diode fb tail}
set B {sky130_fd_pr__nfet_01v8_lvt 5 1 1 gate vref tail}
set P {sky130_fd_pr__nfet_01v8_lvt 5 1 1 vss vss vss}
set y [level amp_low $y {a_rep a_bufd a_buf tail {vss 1.0}} \
    {a_buf a_bufd a_rep a_vcn a_diode gate vss fb vss_1 vref vss_2} [list \
    n [list \
        [list a_dn3 {*}$D] \
        [list a_xn4 {*}$N a_buf a_buf vss] [list a_xn3 {*}$N gate a_vcn a_buf] \
        [list a_xn5 {*}$N a_diode a_vcn a_bufd] [list a_xn6 {*}$N a_bufd a_bufd vss] \
        [list a_xn11 {*}$N a_vcn a_vcn a_rep] [list a_xn12 {*}$N a_rep a_rep vss] \
        [list a_dn4 {*}$D]] \
    n [list \
        [list a_dn1 {*}$P] [list a_xn1a {*}$A] [list a_xn2a {*}$B] [list a_xn2b {*}$B] \
        [list a_xn1b {*}$A] [list a_xn1c {*}$A] [list a_xn2c {*}$B] [list a_xn2d {*}$B] \
        [list a_xn1d {*}$A] [list a_dn2 {*}$P]]]]

# Supply buffer; mirror, 2 + 2 units of 9/4.5 in ABBA with dummies at the
# ends, then the buffers' bias sources.
set A {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 a_diode a_diode vin}
set B {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 gate a_diode vin}
set M {sky130_fd_pr__pfet_01v8_lvt 9 4.5 1 vin vin vin}
set y [level amp_high $y {a_buf2 a_bufd2 {vss 1.0} {vin 1.0}} \
    {a_buf2 a_bufd2 a_vcn a_diode gate a_share vss_1 pbias vss_2 vin vss} [list \
    n [list \
        [list a_dn5 {*}$D] \
        [list a_xn8 {*}$N a_buf2 a_buf2 vss] [list a_xn7 {*}$N gate a_vcn a_buf2] \
        [list a_xn9 {*}$N a_diode a_vcn a_bufd2] [list a_xn10 {*}$N a_bufd2 a_bufd2 vss] \
        [list a_dn6 {*}$D]] \
    p [list \
        [list a_dp1 {*}$M] [list a_xp1a {*}$A] [list a_xp2a {*}$B] [list a_xp2b {*}$B] \
        [list a_xp1b {*}$A] [list a_dp2 {*}$M] \
        {a_xp3 sky130_fd_pr__pfet_01v8_lvt 2.4 6 1 a_vcn pbias vin} \
        {a_xp4 sky130_fd_pr__pfet_01v8_lvt 8 2 1 a_share a_share vin} \
        {a_xp5 sky130_fd_pr__pfet_01v8_lvt 4 2 1 a_vcn a_share vin}]]]
set ytop $y

# ============================================================================
# Inner nets
# ============================================================================
# Trunks left of the levels, the boost's small nodes innermost so that
# their rails stay short. nbias and pbias run between vss trunks, away from
# the cell's edge.

set x [expr {$XR - 1.5}]
foreach {net items} {
    x_hold    {c2.hi.x_hold bleed.hi.x_hold boost_low.hi.x_hold}
    x_rise    {c1.hi.x_rise boost_low.hi.x_rise boost_high.hi.x_rise}
    x_coupled {c1.hi.x_coupled boost_low.lo.x_coupled boost_low.hi.x_coupled}
    vss       {boost_low.hi.vss_3 bias.hi.vss_3 bias.lo.vss amp_high.hi.vss_2}
    pbias     {boost_low.hi.pbias bias.hi.pbias amp_high.hi.pbias}
    vss       {boost_low.hi.vss_2 bias.hi.vss_2 bias.lo.vss_1 amp_high.hi.vss_1}
    nbias     {boost_low.hi.nbias bias.hi.nbias}
    vss       {boost_low.hi.vss_1 bias.hi.vss_1 bias.hi.vss}
    s_hold    {c2.hi.s_hold bias.hi.s_hold}
    a_share   {bias.hi.a_share amp_high.hi.a_share}
    a_vcn     {amp_low.hi.a_vcn amp_high.hi.a_vcn}
    a_diode   {amp_low.hi.a_diode amp_high.hi.a_diode}
    tail      {bleed.hi.tail boost_low.hi.tail bias.hi.tail amp_low.lo.tail}
    a_buf     {c2.hi.a_buf amp_low.lo.a_buf amp_low.hi.a_buf}
    a_buf2    {c1.hi.a_buf2 amp_high.lo.a_buf2 amp_high.hi.a_buf2}
} {
    trunk $x 0.6 $items
    set x [expr {$x - 1.2}]
}

# nets that only join their own level's two bands
foreach {a b} {boost_low.lo.x_rbias boost_low.hi.x_rbias boost_low.hi.x_ceil boost_high.hi.x_ceil
               boost_low.hi.x_rrep boost_high.hi.x_rrep bias.lo.b_rdrain bias.hi.b_rdrain
               amp_low.lo.a_bufd amp_low.hi.a_bufd amp_low.lo.a_rep amp_low.hi.a_rep
               amp_high.lo.a_bufd2 amp_high.hi.a_bufd2} {
    jumper $a $b
}

# ============================================================================
# Supplies, gate and pins
# ============================================================================
# Heavy currents (the bleeder, the gate pull-down and its mirror) run on
# their own rails and trunks into the pins. The capacitors, the reference
# and the amplifier have quiet vss, vout, vin and gate trunks of their own,
# which meet the heavy ones only on the pin's metal4.

lassign $area(bleed) low_y1 low_y2
lassign $area(boost_high) high_y1 high_y2
lassign $area(bias) bias_y1 bias_y2

set XE [expr {$xmax + 22.0}]

# bleeder, pull-down and boost supplies straight to their pins
edge bleed.lo.vss
edge bleed.hi.vout
edge boost_high.hi.vin

# quiet gate, the heavy gate of the pull-down, quiet vout, vss and vin
set xt [expr {$xmax + 3.0}]
trunk $xt 1.0 [list c1.hi.gate bias.hi.gate amp_low.hi.gate amp_high.hi.gate [expr {$bias_y1 + 4.0}]]
trunk [expr {$xt + 2.5}] 2.0 [list boost_low.hi.gate [expr {$bias_y1 + 7.0}]]
trunk [expr {$xt + 5.0}] 1.0 [list c1.hi.vout c2.hi.vout bias.lo.vout [expr {[y bleed.hi.vout] - 6.0}]]
trunk [expr {$xt + 7.5}] 2.0 [list c2.hi.vss bias.lo.vss bias.lo.vss_1 bias.hi.vss bias.hi.vss_1 \
    bias.hi.vss_2 bias.hi.vss_3 amp_low.lo.vss amp_low.hi.vss amp_low.hi.vss_1 amp_low.hi.vss_2 \
    amp_high.lo.vss amp_high.hi.vss amp_high.hi.vss_1 amp_high.hi.vss_2 [expr {$low_y1 + 2.0}]]
trunk [expr {$xt + 10.5}] 1.0 [list c1.hi.vin bias.lo.vin amp_high.lo.vin amp_high.hi.vin [expr {$high_y2 - 2.0}]]
trunk [expr {$xt + 12.5}] 1.0 [list boost_low.lo.vss boost_high.hi.vss [expr {$low_y1 + 4.5}]]
trunk [expr {$xt + 15.0}] 1.0 [list boost_low.hi.vin [expr {$high_y2 - 5.0}]]

# fb and vref between vss shields straight out to their pins by the pair
edge amp_low.hi.fb
edge amp_low.hi.vref
foreach k {vss vss_1 vss_2} {edge amp_low.hi.$k 0}

set vss_y [y bleed.lo.vss]
set vout_y [y bleed.hi.vout]
set vin_y [y boost_high.hi.vin]
set fb_y [y amp_low.hi.fb]
set vref_y [y amp_low.hi.vref]
pin vin  [expr {$vin_y - 8.5}] [expr {$vin_y + 1.5}]
pin vss  [expr {$vss_y - 2.0}] [expr {$vss_y + 8.0}]
pin vref [expr {$vref_y - 0.7}] [expr {$vref_y + 0.7}]
pin fb   [expr {$fb_y - 0.7}] [expr {$fb_y + 0.7}]
pin gate [expr {$bias_y1 + 1.0}] [expr {$bias_y1 + 11.0}]
pin vout [expr {$vout_y - 8.0}] [expr {$vout_y + 2.0}]

# The reference's drop, which the start-up benches read, labelled so that a
# copy with a planted fault can still be probed there
lassign $rail(bias.lo.b_src) yr w a b
box values [i [expr {$a + 0.1}]] [i [expr {$yr - 0.2}]] [i [expr {$a + 0.5}]] [i [expr {$yr + 0.2}]]
label xbias_src c metal3

select top cell
puts "core bbox: [box values]"
gds write $out_dir/boglet_core.gds
puts "wrote $out_dir/boglet_core.gds"
quit -noprompt
