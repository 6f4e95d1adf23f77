# Cell: the top `tia`. The stage row sits over the feedback row, and the
# core rail over the stage row, its VCORE bus on the row's supply rail. IN,
# N1, N2 and OUT each run on a metal4 track, joined to every piece by metal3
# drops, and IN and OUT are ports on the stage row's metal2.

namespace eval tia {
    variable track_w 0.3      ;# metal4 tracks
    variable track_pitch 0.9
    variable drop_space 0.6   ;# metal3 drops: 0.3 um wide, 0.3 um apart
    variable apart_space 1.2
    variable rail_x -3.0      ;# core_rail's origin: its VSS spine passes left of the stage row
}

proc tia::draw {sizes} {
    variable track_w
    variable track_pitch
    variable drop_space
    variable apart_space
    variable rail_x
    # ---- cells ------------------------------------------------------------
    set st(inv1)  [inverter::draw   tia_inv1  [dict get $sizes inv1_n]  [dict get $sizes inv1_p]]
    set st(load1) [diode_load::draw tia_load1 [dict get $sizes load1_n] [dict get $sizes load1_p]]
    set st(inv2)  [inverter::draw   tia_inv2  [dict get $sizes inv2_n]  [dict get $sizes inv2_p]]
    set st(inv3)  [inverter::draw   tia_inv3  [dict get $sizes inv3_n]  [dict get $sizes inv3_p]]
    set st(load3) [diode_load::draw tia_load3 [dict get $sizes load3_n] [dict get $sizes load3_p]]
    set fb [feedback_pair::draw tia_fb [dict get $sizes mgf] [dict get $sizes mlf] \
        {gf_d OUT gf_s IN lf_d N2 lf_s N1}]
    set rp [rppd_pair::draw tia_rppd [list \
        [list [dict get $sizes rg0] OUT IN] [list [dict get $sizes rl0] N1 N2]]]
    set cr [core_rail::draw $sizes]

    load tia -silent
    # ---- placement --------------------------------------------------------
    set yinv [dict get $fb h]
    lay::place tia_fb 0 0
    set x 0
    foreach s {inv1 load1 inv2 inv3 load3} {
        lay::place tia_$s $x $yinv
        set xs($s) $x
        set x [expr {$x + [dict get $st($s) w]}]
    }
    set row_w $x
    set y_rail [expr {$yinv + [dict get $st(inv1) h]}]
    lay::place core_rail $rail_x $y_rail
    # rppd units under the pair, centred, their top heads clear of its gate line
    set xr [expr {max(0.0, ([dict get $fb w] - [dict get $rp w]) / 2.0)}]
    set yr [expr {-0.5 - [dict get $rp h]}]
    lay::place tia_rppd $xr $yr
    puts "layout: stage row $row_w um, pair [dict get $fb w] um, rppd [dict get $rp w] um"

    # ---- drops: fixed ones first, then the pieces' in turns ----------------
    # Each drop's via2 and via3 are single 9 Ohm cuts, so every piece takes
    # as many drops as fit.
    # a drop is {net x y via}; y is where it meets its piece
    set order {OUT N2 N1 IN}
    foreach net $order k {0 1 2 3} {
        set ytrack($net) [expr {$yinv + 0.15 + $track_w / 2.0 + $k * $track_pitch}]
    }
    set fixed {}
    foreach t [dict get $rp terminals] {
        lassign $t net xt yt
        lappend fixed [list $net [expr {$xr + $xt}] [expr {$yr + $yt}] have_via2]
    }
    lappend fixed [list IN [expr {$xs(inv1) + [dict get $st(inv1) pad_x]}] \
        [expr {$yinv + [dict get $st(inv1) pad_via2_y]}] need_via2]
    set pieces {}
    foreach b [dict get $fb bars] {
        lappend pieces $b
    }
    foreach {net stages} {N1 {inv1 load1} N2 {inv2} OUT {inv3 load3}} {
        set xl {}
        foreach s $stages {
            foreach xd [dict get $st($s) drops] { lappend xl [expr {$xs($s) + $xd}] }
        }
        lappend pieces [list $net [expr {$yinv + [dict get $st([lindex $stages 0]) y_mid]}] $xl]
    }
    set drops {}
    foreach f $fixed {
        lassign $f net xd yd via
        lappend drops [list $net $xd $yd $via]
    }
    # one drop per piece and turn, until no piece has a free position left;
    # past the first turn, drops of different nets keep apart_space, because
    # neighbouring drops couple the nodes over their whole length
    set open $pieces
    set turn 0
    while {[llength $open]} {
        set next {}
        foreach p $open {
            lassign $p net yd xl reach
            set space [expr {$turn == 0 ? $drop_space : $apart_space}]
            set xd [pick_x $net $xl $yd $ytrack($net) $drops [array get ytrack] $space]
            if {$xd eq "" && $turn == 0 && $reach ne ""} {
                # A feedback bar whose strips are all taken is stretched in
                # metal2 over its dummy, onto a drop of its own net that
                # passes over it, or else to a new drop.
                set tap [tap_x $net $yd $xl $reach $drops [array get ytrack]]
                set xd $tap
                if {$tap eq ""} {
                    set xd [pick_x $net [grid_x {*}$reach] $yd $ytrack($net) $drops [array get ytrack] $space]
                }
                if {$xd ne ""} {
                    lay::rect m2 [expr {min($xd, [lindex $xl 0]) - 0.15}] [expr {$yd - 0.15}] \
                        [expr {max($xd, [lindex $xl end]) + 0.15}] [expr {$yd + 0.15}]
                }
                if {$tap ne ""} {
                    lay::via via2 $tap $yd
                    lappend next $p
                    continue
                }
            }
            if {$xd eq ""} {
                if {$turn == 0} {
                    error "no free metal3 drop position for $net among {$xl}"
                }
                continue
            }
            lappend drops [list $net $xd $yd need_via2]
            lappend next $p
        }
        set open $next
        incr turn
    }

    # ---- metal4 tracks over the VSS rail, metal3 drops, vias ---------------
    foreach net $order {
        set xl {}
        foreach d $drops {
            lassign $d dn xd yd via
            if {$dn ne $net} continue
            lappend xl $xd
            # a drop to a track just beside its piece still needs the metal3 minimum area
            set ym [expr {($yd + $ytrack($net)) / 2.0}]
            lay::rect m3 [expr {$xd - 0.15}] [expr {$ym - 0.25}] [expr {$xd + 0.15}] [expr {$ym + 0.25}]
            set yt $ytrack($net)
            lay::rect m3 [expr {$xd - 0.15}] [expr {min($yd, $yt) - 0.15}] [expr {$xd + 0.15}] [expr {max($yd, $yt) + 0.15}]
            if {$via eq "need_via2"} { lay::via via2 $xd $yd }
            lay::via via3 $xd $yt
        }
        set x1($net) [expr {[tcl::mathfunc::min {*}$xl] - 0.15}]
        set x2($net) [expr {[tcl::mathfunc::max {*}$xl] + 0.15}]
        lay::rect m4 $x1($net) [expr {$ytrack($net) - $track_w / 2.0}] $x2($net) [expr {$ytrack($net) + $track_w / 2.0}]
    }

    # ---- labels on metal in this cell ---------------------------------------
    # IN on the stage-1 input pad, OUT on the drain bar where stage 3 meets
    # its load: the bench's source and load then see no drop or track
    set half [dict get $st(inv1) bar_half]
    set ymid [expr {$yinv + [dict get $st(inv1) y_mid]}]
    lay::pin IN m2 $xs(inv1) [expr {$ymid - $half}] [expr {$xs(inv1) + [dict get $st(inv1) pad_w]}] [expr {$ymid + $half}] 1
    set ymid [expr {$yinv + [dict get $st(load3) y_mid]}]
    lay::pin OUT m2 [expr {$xs(load3) - 0.3}] [expr {$ymid - $half}] [expr {$xs(load3) + 0.3}] [expr {$ymid + $half}] 2
    foreach net {N1 N2} {
        lay::node_label $net m4 $x1($net) [expr {$ytrack($net) - 0.15}] [expr {$x1($net) + 0.3}] [expr {$ytrack($net) + 0.15}]
    }
    lassign [dict get $fb vc] v1 v2 v3 v4
    lay::pin VC m1 $v1 $v2 [expr {$v1 + 0.4}] $v4 3
    lay::pin VCORE m1 0.2 [expr {$y_rail - 0.8}] 1.0 [expr {$y_rail - 0.2}] 4
    lassign [dict get $cr vdd_bus] v1 v2 v3 v4
    lay::pin VDD m1 [expr {$rail_x + $v1 + 0.2}] [expr {$y_rail + $v2 + 0.2}] \
        [expr {$rail_x + $v1 + 1.0}] [expr {$y_rail + $v4 - 0.2}] 5
    lay::pin VSS m1 0.2 [expr {$yinv + 0.2}] 1.0 [expr {$yinv + 0.8}] 6
    foreach {net key} {NREF nref NB nb} {
        lassign [dict get $cr $key] v1 v2 v3 v4
        lay::node_label $net m4 [expr {$rail_x + $v1}] [expr {$y_rail + $v2}] [expr {$rail_x + $v1 + 0.3}] [expr {$y_rail + $v4}]
    }

    # ---- VSS: the rail's spine down to the stage row's VSS rail ----------------
    # Where the feedback pair reaches past the stage row, the VSS rail and its
    # substrate taps go on over it: its far fingers would otherwise lie more
    # than 20 um from a tie (LU.b).
    set x_fb_end [dict get $fb w]
    if {$x_fb_end > $row_w} {
        foreach m {m1 m2} { lay::rect $m [expr {$row_w - 0.2}] $yinv $x_fb_end [expr {$yinv + 1.0}] }
        lay::rect psd $row_w [expr {$yinv + 0.32}] $x_fb_end [expr {$yinv + 0.68}]
        lay::cut_row psc [expr {$row_w + 0.15}] [expr {$yinv + 0.42}] [expr {$x_fb_end - 0.15}] [expr {$yinv + 0.58}]
        foreach f {0.2 0.8} { lay::via_row via1 [expr {$row_w + 0.15}] [expr {$x_fb_end - 0.15}] [expr {$yinv + $f}] }
    }
    set x_vss [expr {$rail_x + [dict get $cr x_vs]}]
    set half [expr {[dict get $cr spine_w] / 2.0}]
    lay::rect m3 [expr {$x_vss - $half}] $yinv [expr {$x_vss + $half}] $y_rail
    lay::rect m1 [expr {$x_vss - $half}] $yinv 0.2 [expr {$yinv + 1.0}]
    lay::rect m2 [expr {$x_vss - $half}] $yinv 0.2 [expr {$yinv + 1.0}]
    lay::rect via1 [expr {$x_vss - $half + 0.1}] [expr {$yinv + 0.2}] [expr {$x_vss + $half - 0.1}] [expr {$yinv + 0.8}]
    lay::rect via2 [expr {$x_vss - $half + 0.1}] [expr {$yinv + 0.2}] [expr {$x_vss + $half - 0.1}] [expr {$yinv + 0.8}]
    return [dict create w $row_w yinv $yinv drops $drops rail $cr]
}

# Positions from x1 to x2 on a 0.1 um grid.
proc tia::grid_x {x1 x2} {
    set xl {}
    for {set i 0} {$i <= int(floor(($x2 - $x1) / 0.1 + 1e-6))} {incr i} {
        lappend xl [lay::snap [expr {$x1 + 0.1 * $i}]]
    }
    return $xl
}

# The x of a drop of `net` that passes over y between the bar's strips xl and
# the far end of its reach, the one nearest the strips; "" when there is none.
proc tia::tap_x {net y xl reach drops tracks} {
    set x1 [expr {min([lindex $reach 0], [lindex $xl 0])}]
    set x2 [expr {max([lindex $reach 1], [lindex $xl end])}]
    set xc [expr {([lindex $xl 0] + [lindex $xl end]) / 2.0}]
    set best ""
    foreach d $drops {
        lassign $d dn xd yd
        if {$dn ne $net || $xd < $x1 || $xd > $x2} continue
        set yt [dict get $tracks $dn]
        if {$y < min($yd, $yt) + 0.3 || $y > max($yd, $yt) - 0.3} continue
        if {$best eq "" || abs($xd - $xc) < abs($best - $xc)} { set best $xd }
    }
    return $best
}

# Choose a drop position for `net` from its piece at y to its track at yt,
# among candidates xl, nearest the drops of the same net. A drop must keep
# drop_space from every drop of its net and space from every drop of another
# net whose span in y comes within 0.7 um of its own; tracks gives the track
# y of each net. Returns "" when none is free.
proc tia::pick_x {net xl y yt drops tracks space} {
    variable drop_space
    set y1 [expr {min($y, $yt)}]
    set y2 [expr {max($y, $yt)}]
    set mine {}
    foreach d $drops {
        if {[lindex $d 0] eq $net} { lappend mine [lindex $d 1] }
    }
    if {[llength $mine]} {
        set target [expr {[tcl::mathop::+ {*}$mine] / double([llength $mine])}]
    } else {
        set target [lindex $xl 0]
    }
    set best ""
    foreach x $xl {
        set ok 1
        foreach d $drops {
            lassign $d dn xd yd
            set yk [dict get $tracks $dn]
            if {max($yd, $yk) < $y1 - 0.7 || min($yd, $yk) > $y2 + 0.7} continue
            if {abs($xd - $x) < ($dn eq $net ? $drop_space : $space) - 1e-6} { set ok 0; break }
        }
        if {$ok && ($best eq "" || abs($x - $target) < abs($best - $target))} { set best $x }
    }
    return $best
}
