# ============================================================================
# boglet_core.tcl  Layout of the regulator core
# ============================================================================

set out_dir build/layout
set cell_name boglet_core
file mkdir $out_dir/cells
random seed 1
snap internal
load boglet_core -silent
cellname filepath boglet_core $out_dir/cells
box values 0 0 0 0
source layout/kit_device.tcl

# ============================================================================
# Devices and wiring
# ============================================================================

proc hseg {layer x1 x2 y w} {paint_um $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]}
proc vseg {layer x y1 y2 w} {paint_um $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2}
proc y {k} {lindex $::rail($k) 0}

# via array over a rectangle, both metals 0.05 um beyond it
proc cuts {via x1 y1 x2 y2} {
    foreach m [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $via] {
        paint_um $m [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    }
    paint_um $via [g10 $x1] [g10 $y1] [g10 $x2] [g10 $y2]
}

# One MOS of nf fingers and total width w. Sources (even stripes) leave downwards and
# drains and gate upwards, or the reverse when flipped. A /heavy kind gets four via1
# cuts on each stripe and a 0.6 um riser, a /cuts kind the cuts alone.
proc mos {x y flip inst kind w l nf d g s} {
    lassign [split $kind /] kind heavy
    set kind [dict get {nfet nfet_01v8 nlvt nfet_01v8_lvt pfet pfet_01v8 plvt pfet_01v8_lvt} $kind]
    set contacts [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set r [gen $inst sky130_fd_pr__$kind [expr {$x + 0.8}] $y [list w [expr {double($w) / $nf}] \
        l $l nf $nf guard 0 {*}$contacts viagate 0 viasrc 100 viadrn 100]]
    foreach rc [dict get $r viali] {
        dict lappend stripes [format %.3f [expr {([lindex $rc 0] + [lindex $rc 2])/2.}]] $rc
    }
    set terms {}
    set n 0
    foreach k [lsort -real [dict keys $stripes]] {
        lassign [extent [dict get $stripes $k]] - lo - hi
        set xs [g10 $k]
        set down [expr {($n % 2 == 0) != $flip}]
        if {$heavy eq ""} {
            set yt [expr {$down ? $lo + 0.16 : $hi - 0.16}]
            via1 $xs $yt
        } else {
            set yt [g10 [expr {$down ? $lo + 0.05 : $hi - 0.05}]]
            set ye [expr {$yt + ($down ? 1 : -1) * min(1.4, $hi - $lo - 0.1)}]
            cuts via1 [expr {$xs-0.13}] [expr {min($yt,$ye)}] [expr {$xs+0.13}] [expr {max($yt,$ye)}]
        }
        lappend terms [list [expr {$down ? "lo" : "hi"}] [expr {$n % 2 ? $d : $s}] $xs $yt \
            [expr {$heavy eq "heavy"}]]
        incr n
    }
    if {$n != $nf + 1} {error "$inst: $n stripes for nf=$nf"}

    # gate strap along the poly contacts to a riser left of the device
    lassign [extent [dict get $r polycont]] - gy1 gx2 gy2
    set gy [expr {($gy1+$gy2)/2.}]
    set xg [expr {$x + 0.3}]
    paint_um li [expr {$xg - 0.085}] [expr {$gy - 0.085}] $gx2 [expr {$gy + 0.085}]
    mcon $xg $gy
    via1 $xg $gy
    lappend terms [list [expr {$flip ? "lo" : "hi"}] $g [g10 $xg] $gy 0]
    return [list $terms {*}[lrange [lindex [dict get $r bbox] 0] 2 3]]
}

# High-resistance poly resistor of n vertical segments in series, joined on metal1
# at alternate ends, so that both ends are at the bottom
proc res {x y flip inst kind w l n a g b} {
    if {$n % 2} {error "$inst: an odd number of segments"}
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set r [gen ${inst}_$k sky130_fd_pr__res_high_po_0p69 $x $y [list l $l guard 0]]
        set ys [lsort -real [lmap rc [dict get $r viali] {expr {([lindex $rc 1] + [lindex $rc 3])/2.}}]]
        lassign [lindex [dict get $r viali] end] x1 - x2
        lappend ends [list [expr {($x1+$x2)/2.}] [lindex $ys 0] [lindex $ys end]]
        lassign [lindex [dict get $r bbox] 0] - - bx2 by2
        set x [expr {$bx2 + 1.2}]
        if {$k > 0} {
            lassign [lindex $ends end-1] xa ya1 ya2
            hseg m1 $xa [lindex $ends end 0] [expr {$k % 2 ? $ya2 : $ya1}] 0.5
        }
    }
    set terms [lmap e [list [lindex $ends 0] [lindex $ends end]] net [list $a $b] {
        lassign $e xe ye
        via1 [g10 $xe] $ye
        list lo $net [g10 $xe] $ye 0
    }]
    return [list $terms $bx2 $by2]
}

# guard ring from the kit's procedure, strapped on metal1 all round, with a tie to
# vin or vss at each end
proc ring {type x1 y1 x2 y2 flip} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::guard_ring_draw {*}[expr {$type eq "p" ? "nsc nsd" : "psc psd"}]
    if {$type eq "p"} {
        paint_um nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paint_um m1 [expr {$a-0.16}] [expr {$b-0.16}] [expr {$c+0.16}] [expr {$d+0.16}]
        if {$a == $c} {
            paint_um mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$a+0.085}] [expr {$d-0.3}]
        } else {
            paint_um mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$b+0.085}]
        }
    }
    set ty [expr {$flip ? $y2 : $y1}]
    lmap tx [list [expr {$x1 + 0.35}] [expr {$x2 - 0.35}]] {
        via1 $tx $ty
        list [expr {$flip ? "hi" : "lo"}] [expr {$type eq "p" ? "vin" : "vss"}] [g10 $tx] $ty 0
    }
}

# A level is guard rings side by side between metal3 bands, sources and ring ties
# below, drains and gates above. Rails are listed bottom up as a net or {net width},
# a second rail of a net as vss_1, and are known as LEVEL.lo.NET and LEVEL.hi.NET.

set XR 19.0
set xmax $XR

proc band {key nets y} {
    foreach r $nets {
        lassign [concat $r 0.5] net w
        set y [expr {$y + $w / 2.}]
        set ::rail($key.$net) [list [g10 $y] $w 1e9 -1e9]
        set y [expr {$y + $w / 2. + 0.5}]
    }
    return [expr {$y + 0.5}]
}

# Risers to the rails, then each rail over its terminals or, as a shield, the level.
# A band can be met from both sides, so overlapping risers of two nets are an error.
proc wire {terms xa xb {layer m2}} {
    foreach t $terms {
        lassign $t band net x y heavy
        lassign $::rail($band.$net) yr w a b
        set y1 [expr {min($y,$yr)}]
        set y2 [expr {max($y,$yr)}]
        set rw [expr {$heavy ? 0.6 : 0.3}]
        foreach other [lappend ::risers($band)] {
            lassign $other xo o1 o2 no ow
            if {$no ne $net && abs($xo - $x) < ($rw + $ow) / 2. + 0.2 && $o1 < $y2 + 0.3 && $y1 < $o2 + 0.3} {
                error "risers of $net and $no meet at x = $x"
            }
        }
        lappend ::risers($band) [list $x $y1 $y2 $net $rw]
        if {$layer eq "m4"} {
            vseg m4 $x $y $yr 0.6
            via3 $x $yr
        } elseif {$heavy} {
            if {$w < 1.4} {error "$band.$net is too narrow for a heavy riser"}
            vseg m2 $x $y [expr {$yr + ($yr > $y ? 0.65 : -0.65)}] 0.6
            cuts via2 [expr {$x-0.24}] [expr {$yr-0.55}] [expr {$x+0.24}] [expr {$yr+0.55}]
        } else {
            vseg m2 $x $y $yr 0.3
            via2 $x $yr
        }
        set ::rail($band.$net) [list $yr $w [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
    }
    foreach {k r} [array get ::rail] {
        lassign $r yr w a b
        if {$a > $b} {
            set a $xa
            set b $xb
        }
        hseg m3 $a $b $yr $w
        set ::rail($k) [list $yr $w $a $b]
    }
    set ::xmax [expr {max($::xmax, $xb)}]
}

# A flipped level (drains and gates down) sits on the upper band of the one below,
# named in place of its lower band. A row is a ring (n or p, with an optional inset
# of its first device), a gap between rings, devices, or instances of units.
proc level {name y lo hi rows {flip 0}} {
    set rings {}
    foreach row [split $rows \n] {
        if {[lindex $row 0] in {n p gap}} {
            lappend rings [list $row {}]
        } elseif {[info exists ::unit([lindex $row 1])]} {
            foreach {inst u} $row {lset rings end 1 end+1 [list $inst {*}$::unit($u)]}
        } else {
            for {set k 0} {$k < [llength $row]} {incr k 8} {lset rings end 1 end+1 [lrange $row $k $k+7]}
        }
    }

    set ring_y1 [expr {$flip ? $y : [band $name.lo $lo [expr {$y + 0.5}]]}]
    set terms {}
    set x $::XR
    set top $ring_y1
    foreach ring $rings {
        lassign $ring head devices
        lassign $head type inset
        if {$type eq "gap"} {
            set x [expr {$x + $inset}]
            continue
        }
        set x1 $x
        set x [expr {$x + 0.6}]
        if {$inset ne ""} {set x [expr {$x + $inset}]}
        set gtop [expr {$ring_y1 + 0.9}]
        foreach d $devices {
            set draw [expr {[lindex $d 1] eq "res" ? "res" : "mos"}]
            lassign [$draw $x [expr {$ring_y1 + 0.9}] $flip {*}$d] t xe ye
            lappend terms {*}$t
            set x [expr {$xe + 0.5}]
            set gtop [expr {max($gtop, $ye)}]
        }
        set x2 [expr {$x + 0.4}]
        set y2 [expr {$gtop + 0.7}]
        lappend terms {*}[ring $type $x1 $ring_y1 $x2 $y2 $flip]
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + 2.5}]
    }
    set end [band $name.hi $hi [expr {$top + 0.75}]]
    set below [expr {$flip ? $lo : "$name.lo"}]
    wire [lmap t $terms {lreplace $t 0 0 [expr {[lindex $t 0] eq "lo" ? $below : "$name.hi"}]}] \
        $::XR [expr {$x - 2.5}]
    set ::area($name) [list $ring_y1 $top]
    return $end
}

# MIM columns rising on metal4 to a band above, top plates taken from the middle
# and bottom plates (metal3, up to metal4) from the right of each column
proc caps {name y columns hi} {
    set x $::XR
    set top $y
    set terms {}
    foreach {inst w l n tnet bnet} $columns {
        # The generator centres the array on the box, so it is placed again.
        set params [list w $w l $l nx 1 ny $n]
        lassign [lindex [dict get [gen $inst sky130_fd_pr__cap_mim_m3_1 $x $y $params] bbox] 0] bx1 by1
        select cell $inst
        delete
        set r [gen $inst sky130_fd_pr__cap_mim_m3_1 [expr {2*$x - $bx1}] [expr {2*$y - $by1}] $params]
        lassign [extent [dict get $r mimcapcontact]] tx1 - tx2 ty
        lassign [extent [dict get $r via3]] - - - by
        lassign [lindex [dict get $r via3] end] x1 - x2
        lappend terms [list $name.hi $tnet [g10 [expr {($tx1+$tx2)/2.}]] [expr {$ty - 0.5}] 0] \
                      [list $name.hi $bnet [g10 [expr {($x1+$x2)/2.}]] [expr {$by - 0.3}] 0]
        lassign [lindex [dict get $r bbox] 0] - - bx2 by2
        set x [expr {$bx2 + 2.0}]
        set top [expr {max($top, $by2)}]
    }
    set end [band $name.hi $hi [expr {$top + 1.5}]]
    wire $terms $::XR [expr {$x - 2.0}] m4
    return $end
}

# metal3 from x to the right edge, with cuts up to the pin there or none
proc strap {x yr rw {tap 1}} {
    hseg m3 $x [expr {$::XE - 0.05}] $yr $rw
    if {$tap} {
        cuts via3 [expr {$::XE - 1.9}] [expr {$yr - $rw/2. + 0.05}] \
                  [expr {$::XE - 0.1}] [expr {$yr + $rw/2. - 0.05}]
    }
}

# metal4 trunk joining rails by name, a number being a strap at that height to the pin
proc trunk {x w items} {
    set y1 1e9
    set y2 -1e9
    foreach k $items {
        if {[string is double $k]} {
            set yr $k
            set rw [expr {min($w, 1.4)}]
            strap [expr {$x - $w/2.}] $yr $rw
        } else {
            lassign $::rail($k) yr rw a b
            hseg m3 [expr {min($a, $x - $w/2.)}] [expr {max($b, $x + $w/2.)}] $yr $rw
        }
        cuts via3 [expr {$x - $w/2. + 0.05}] [expr {$yr - $rw/2. + 0.05}] \
                  [expr {$x + $w/2. - 0.05}] [expr {$yr + $rw/2. - 0.05}]
        set y1 [expr {min($y1, $yr - $rw/2.)}]
        set y2 [expr {max($y2, $yr + $rw/2.)}]
    }
    vseg m4 $x $y1 $y2 $w
}

# ============================================================================
# Capacitors and levels
# ============================================================================
# Inner nets carry their block's prefix (a_ amplifier, b_ bias, x_ boost, s_ start-up).
# Bottom plates sit on vout or vss, and Cff's on vin as its schematic has it.

set y [caps c1 0.0 {
    x_cb 27 28 4 x_coupled vout    x_cr 27 28 4 x_rise vout
    a_cf 27 28 4 a_buf2    vin     a_cc 27 28 2 gate   vout
} {vout vin gate a_buf2 x_rise x_coupled}]
set y [caps c2 $y {
    a_cb 27 28 2 a_buf     vout    x_ch 27 28 1 x_hold vss
    x_cv 20 20 1 x_hold    vout    s_ch 8  8  1 s_hold vss
} {vout vss s_hold x_hold a_buf}]

# units of the dead-zone copy, the trigger, the reference (R), pair (P) and mirror (M)
array set unit {
    X60 {nlvt 2 4   1 x_dzd   x_coupled vss}   X40 {nlvt 1 2   1 x_trig x_rise  vss}
    RA  {nlvt 8 2   1 nbias   nbias     vss}   RB  {nlvt 8 2   1 pbias  nbias   b_src}
    RD  {nlvt 8 2   1 vss     vss       vss}   PD  {nlvt 5 1   1 vss    vss     vss}
    PA  {nlvt 5 1   1 a_diode fb        tail}  PB  {nlvt 5 1   1 gate   vref    tail}
    MA  {plvt 9 4.5 1 a_diode a_diode   vin}   MB  {plvt 9 4.5 1 gate   a_diode vin}
    MD  {plvt 9 4.5 1 vin     vin       vin}
}

# The bleeder has a level of its own by the vss and vout pins, so that its heavy
# rails stay short and the droop side's nodes are not stretched to its height.
# The hold node's keep-alive fills the gap at its left.
set y [level bleed $y {{vss 3.0} vin} {x_rrep x_keep {vout 3.0} x_hold tail} {
    gap 58.1
    p
    x_xp44 plvt       1   2 1  x_keep x_keep vin    x_xp45 plvt 1 2 1 x_hold x_keep vin
    n
    x_xn45 nlvt       0.42 12 1 x_keep x_rrep vss
    x_xn41 nlvt       0.5 1 1  x_hold x_hold vss    x_xn43 nlvt 12 1 1 tail x_hold vss
    x_xn42 nlvt/heavy 600 1 24 vout   x_hold vss
}]

# Droop side, with the dead-zone copy xn60 about the detector diode xn2. Its upper
# band is shared with the flipped level above, so each mirror node has one short rail.
set y [level boost_low $y {x_rbias x_coupled {vss 3.0}} \
    {{gate 1.4} x_coupled x_rbias tail x_pull x_droop x_dzd x_gbias x_hold
     vss_1 nbias vss_2 pbias vss_3 x_rgate x_trig x_ceil x_rrep x_rise vin} {
    n
    x_xn1  nlvt       8   2   1 x_droop x_gbias x_coupled   x_xn15 nfet/cuts 0.7 0.5 1 x_pull  x_pull  vss
    x_xn16 nfet/heavy 3   0.5 1 gate    x_pull  vss         x_xn17 nfet      0.7 0.5 1 tail    x_pull  vss
    x_xn24 nlvt       1.6 2   1 x_pull  nbias   vss
    x_xn60a X60
    x_xn2  nlvt       2   4   1 x_coupled x_coupled vss
    x_xn60b X60  x_xn60c X60
    x_xn61 nlvt       20  1   4 x_dzd   x_hold  vss         x_xn8  nlvt      8   2   1 x_gbias x_gbias x_rbias
    x_xn9  nlvt       2   4   1 x_rbias x_rbias vss
}]

# boost pfets, release side with the trigger xn40 about xn50 and its replica xn53
set y [level boost_high $y boost_low.hi {{vin 1.4} vss x_ceil x_rrep x_rise} {
    p 0.6
    x_xp11 plvt      1.4  0.7 1 x_droop x_droop vin     x_xp12 plvt/cuts 5.6  0.7 1 x_pull  x_droop vin
    x_xp10 plvt      1    1   1 x_droop x_dzd   vin     x_xp60 plvt      1    1   1 x_dzd   x_dzd   vin
    x_xp3  plvt      4    3   1 x_gbias pbias   vin     x_xp50 plvt      0.42 20  1 x_rgate pbias   vin
    x_xp40 pfet      1    1   1 x_trig  x_trig  vin     x_xp41 plvt      2.4  3   1 x_trig  pbias   vin
    x_xp43 plvt      48   3   4 x_ceil  pbias   vin     x_xp42 pfet      1    1   1 x_hold  x_trig  x_ceil
    n
    x_xn52 nlvt      2    2   1 x_rgate x_rgate x_rrep  x_xn51 nlvt      2    2   1 vin     x_rgate x_rise
    x_xn40a X40  x_xn40b X40  x_xn40c X40  x_xn40d X40
    x_xn53 nlvt      1    2   1 x_rrep  x_rrep  vss     x_xn50 nlvt      1    2   1 x_rise  x_rise  vss
    x_xn40e X40  x_xn40f X40  x_xn40g X40  x_xn40h X40
} 1]

# Reference, start-up and gate sensor. The gap puts the replica xp4 nearest the gate
# pin, where the pass array abuts, so it sees the gate and vin of the nearest fingers.
set y [level bias $y {vout vin b_rdrain vss_1 b_src {vss 1.0}} \
    {gate b_rdrain a_share tail b_vcas b_sense s_hold vss vss_1 nbias vss_2 pbias vss_3} {
    n
    b_dn1 RD  b_xn2a RB  b_xn2b RB  b_xn1 RA  b_xn2c RB  b_xn2d RB  b_dn2 RD
    b_xn3  nlvt 8    2    1 tail     nbias   vss       b_xn4  nlvt 3.2  2    1 b_vcas  nbias   vss
    b_xn7  nlvt 2    1    1 b_vcas   b_sense vss       b_xn5  nlvt 4    1    1 b_sense b_sense vss
    b_xn6  nlvt 4    1    1 tail     b_sense vss       a_xn13 nlvt 0.5  1    1 a_share b_sense vss
    n
    b_xr1  res  -    35   6 b_src    -       vss
    n
    s_xn1  nlvt 2    0.15 1 s_hold   vss     vss
    p
    s_xp1  plvt 0.42 4    1 s_hold   pbias   vin       s_xp2  pfet 1    1    1 nbias   s_hold  vin
    gap 20.8
    p
    b_xp1  plvt 4    3    1 nbias    pbias   vin       b_xp2  plvt 4    3    1 pbias   pbias   vin
    b_xp3  plvt 10   0.5  1 b_vcas   b_vcas  vout      b_xp5  plvt 20   0.5  2 b_sense b_vcas  b_rdrain
    b_xp4  pfet 4.2  0.18 1 b_rdrain gate    vin
}]

# buffers beside their diode-side copies, input pair ABBA ABBA by the fb and vref pins
set y [level amp_low $y {a_rep a_bufd a_buf tail {vss 1.0}} \
    {a_buf a_bufd a_rep a_vcn a_diode gate vss fb vss_1 vref vss_2} {
    n
    a_dn3 RD
    a_xn4  nlvt 32 2 4 a_buf   a_buf  vss       a_xn3  nlvt 32 2 4 gate   a_vcn  a_buf
    a_xn5  nlvt 32 2 4 a_diode a_vcn  a_bufd    a_xn6  nlvt 32 2 4 a_bufd a_bufd vss
    a_xn11 nlvt 32 2 4 a_vcn   a_vcn  a_rep     a_xn12 nlvt 32 2 4 a_rep  a_rep  vss
    a_dn4 RD
    n
    a_dn1 PD  a_xn1a PA  a_xn2a PB  a_xn2b PB  a_xn1b PA
    a_xn1c PA  a_xn2c PB  a_xn2d PB  a_xn1d PA  a_dn2 PD
}]

# supply buffer, mirror ABBA with dummies, the buffers' bias sources
set y [level amp_high $y {a_buf2 a_bufd2 {vss 1.0} {vin 1.0}} \
    {a_buf2 a_bufd2 a_vcn a_diode gate a_share vss_1 pbias vss_2 vin vss} {
    n
    a_dn5 RD
    a_xn8  nlvt 32  2 4 a_buf2  a_buf2  vss     a_xn7  nlvt 32  2 4 gate    a_vcn   a_buf2
    a_xn9  nlvt 32  2 4 a_diode a_vcn   a_bufd2 a_xn10 nlvt 32  2 4 a_bufd2 a_bufd2 vss
    a_dn6 RD
    p
    a_dp1 MD  a_xp1a MA  a_xp2a MB  a_xp2b MB  a_xp1b MA  a_dp2 MD
    a_xp3  plvt 2.4 6 1 a_vcn   pbias   vin     a_xp4  plvt 8   2 1 a_share a_share vin
    a_xp5  plvt 4   2 1 a_vcn   a_share vin
}]

# ============================================================================
# Trunks and pins
# ============================================================================
# Inner trunks run left of the levels with the boost's small nodes innermost, and
# nbias and pbias between vss trunks, away from the cell's edge.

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

# nets that only join their own level's two bands, linked over the rails' overlap
foreach {k1 k2} {
    boost_low.lo.x_rbias boost_low.hi.x_rbias    boost_low.hi.x_ceil boost_high.hi.x_ceil
    boost_low.hi.x_rrep  boost_high.hi.x_rrep    bias.lo.b_rdrain    bias.hi.b_rdrain
    bleed.hi.x_rrep      boost_low.hi.x_rrep
    amp_low.lo.a_bufd    amp_low.hi.a_bufd       amp_low.lo.a_rep    amp_low.hi.a_rep
    amp_high.lo.a_bufd2  amp_high.hi.a_bufd2
} {
    lassign $rail($k1) y1 w1 a1 b1
    lassign $rail($k2) y2 w2 a2 b2
    trunk [g10 [expr {(max($a1,$a2) + min($b1,$b2)) / 2.}]] 0.6 [list $k1 $k2]
}

# Heavy currents (bleeder, gate pull-down and its mirror) have their own rails and
# trunks, which meet the quiet vss, vout, vin and gate trunks only on the pin's metal4.
lassign $area(bleed) low_y1
lassign $area(boost_high) - high_y2
lassign $area(bias) bias_y1
set XE [expr {$xmax + 22.0}]

# quiet gate, the heavy gate of the pull-down, quiet vout, vss and vin
set xt [expr {$xmax + 3.0}]
trunk $xt 1.0 [list c1.hi.gate bias.hi.gate amp_low.hi.gate amp_high.hi.gate [expr {$bias_y1 + 4.0}]]
trunk [expr {$xt + 2.5}] 2.0 [list boost_low.hi.gate [expr {$bias_y1 + 7.0}]]
trunk [expr {$xt + 5.0}] 1.0 [list c1.hi.vout c2.hi.vout bias.lo.vout [expr {[y bleed.hi.vout] - 6.0}]]
trunk [expr {$xt + 7.5}] 2.0 [list c2.hi.vss bias.lo.vss bias.lo.vss_1 bias.hi.vss bias.hi.vss_1 \
    bias.hi.vss_2 bias.hi.vss_3 amp_low.lo.vss amp_low.hi.vss amp_low.hi.vss_1 amp_low.hi.vss_2 \
    amp_high.lo.vss amp_high.hi.vss amp_high.hi.vss_1 amp_high.hi.vss_2 [expr {$low_y1 + 2.0}]]
trunk [expr {$xt + 10.5}] 1.0 [list c1.hi.vin bleed.lo.vin bias.lo.vin amp_high.lo.vin amp_high.hi.vin \
    [expr {$high_y2 - 2.0}]]
trunk [expr {$xt + 12.5}] 1.0 [list boost_low.lo.vss boost_high.hi.vss [expr {$low_y1 + 4.5}]]
trunk [expr {$xt + 15.0}] 1.0 [list boost_low.hi.vin [expr {$high_y2 - 5.0}]]

# supplies straight to their pins, fb and vref between vss shields
foreach {k tap} {bleed.lo.vss 1 bleed.hi.vout 1 boost_high.hi.vin 1 amp_low.hi.fb 1 amp_low.hi.vref 1
                 amp_low.hi.vss 0 amp_low.hi.vss_1 0 amp_low.hi.vss_2 0} {
    lassign $rail($k) yr rw a
    strap $a $yr $rw $tap
}

# pins at the right edge, placed from a rail or the bias level
foreach {net y below above} [list \
    vin  [y boost_high.hi.vin] 8.5  1.5 \
    vss  [y bleed.lo.vss]      2.0  8.0 \
    vref [y amp_low.hi.vref]   0.7  0.7 \
    fb   [y amp_low.hi.fb]     0.7  0.7 \
    gate $bias_y1              -1.0 11.0 \
    vout [y bleed.hi.vout]     8.0  2.0] {
    paint_um m4 [expr {$XE - 2.0}] [expr {$y - $below}] $XE [expr {$y + $above}]
    label $net c metal4
    port make
}

# The start-up benches read the reference's drop here, also in a faulted copy.
lassign $rail(bias.lo.b_src) yr w a
box values [i [expr {$a + 0.1}]] [i [expr {$yr - 0.2}]] [i [expr {$a + 0.5}]] [i [expr {$yr + 0.2}]]
label xbias_src c metal3

select top cell
puts "core bbox: [box values]"
gds write $out_dir/boglet_core.gds
puts "wrote $out_dir/boglet_core.gds"
quit -noprompt
