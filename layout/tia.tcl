# Cell: the top `tia` (ports IN OUT VC VDD VSS; N1 and N2 labelled too).
# Stage row on top, left to right inv1 load1 inv2 inv3 load3, abutted so
# that each drain bar meets the next gate pad. Below its VSS rail, the
# feedback row: the pair M_GF / M_LF, and under it the rppd units. The four nodes
# that the two rows share (IN N1 N2 OUT) each run on one metal4 track over
# the VSS rail; metal3 drops join the track to each piece of the node
# (drain bar or pad above, device bar or resistor head below).

namespace eval tia {
    variable track_pitch 0.6  ;# metal4 tracks and metal3 drops: 0.3 um wide, 0.3 um apart
    variable drop_space 0.6
}

proc tia::draw {sizes} {
    variable track_pitch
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
    # rppd units under the pair, centred, their top heads clear of its gate line
    set xr [expr {max(0.0, ([dict get $fb w] - [dict get $rp w]) / 2.0)}]
    set yr [expr {-0.5 - [dict get $rp h]}]
    lay::place tia_rppd $xr $yr
    puts "layout: stage row $row_w um, pair [dict get $fb w] um, rppd [dict get $rp w] um"

    # ---- drops: fixed ones first, then one per piece from its candidates ----
    # a drop is {net x y}; y is where it meets its piece
    set fixed {}
    foreach t [dict get $rp terminals] {
        lassign $t net xt yt
        lappend fixed [list $net [expr {$xr + $xt}] [expr {$yr + $yt}] have_via2]
    }
    lappend fixed [list IN [expr {$xs(inv1) + [dict get $st(inv1) pad_x]}] \
        [expr {$yinv + [dict get $st(inv1) pad_via2_y]}] need_via2]
    set pieces {}
    foreach b [dict get $fb bars] {
        lassign $b net yb xl
        lappend pieces [list $net $yb $xl]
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
    foreach p $pieces {
        lassign $p net yd xl
        lappend drops [list $net [pick_x $net $xl $drops] $yd need_via2]
    }

    # ---- metal4 tracks over the VSS rail, metal3 drops, vias ---------------
    set order {OUT N2 N1 IN}
    foreach net $order k {0 1 2 3} {
        set ytrack($net) [expr {$yinv + 0.3 + $k * $track_pitch}]
    }
    foreach net $order {
        set xl {}
        foreach d $drops {
            lassign $d dn xd yd via
            if {$dn ne $net} continue
            lappend xl $xd
            set yt $ytrack($net)
            lay::rect m3 [expr {$xd - 0.15}] [expr {min($yd, $yt) - 0.15}] [expr {$xd + 0.15}] [expr {max($yd, $yt) + 0.15}]
            if {$via eq "need_via2"} { lay::via via2 $xd $yd }
            lay::via via3 $xd $yt
        }
        set x1($net) [expr {[tcl::mathfunc::min {*}$xl] - 0.15}]
        set x2($net) [expr {[tcl::mathfunc::max {*}$xl] + 0.15}]
        lay::rect m4 $x1($net) [expr {$ytrack($net) - 0.15}] $x2($net) [expr {$ytrack($net) + 0.15}]
    }

    # ---- labels on metal in this cell ---------------------------------------
    foreach net {IN OUT} idx {1 2} {
        lay::pin $net m4 $x1($net) [expr {$ytrack($net) - 0.15}] [expr {$x1($net) + 0.3}] [expr {$ytrack($net) + 0.15}] $idx
    }
    foreach net {N1 N2} {
        lay::node_label $net m4 $x1($net) [expr {$ytrack($net) - 0.15}] [expr {$x1($net) + 0.3}] [expr {$ytrack($net) + 0.15}]
    }
    lassign [dict get $fb vc] v1 v2 v3 v4
    lay::pin VC m1 $v1 $v2 [expr {$v1 + 0.4}] $v4 3
    set yvdd [expr {$yinv + [dict get $st(inv1) h]}]
    lay::pin VDD m1 0.2 [expr {$yvdd - 0.8}] 1.0 [expr {$yvdd - 0.2}] 4
    lay::pin VSS m1 0.2 [expr {$yinv + 0.2}] 1.0 [expr {$yinv + 0.8}] 5
    return [dict create w $row_w yinv $yinv drops $drops]
}

# Choose a drop position for `net` among candidates xl: at least drop_space
# from every drop already taken, nearest the drops of the same net.
proc tia::pick_x {net xl drops} {
    variable drop_space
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
            if {abs([lindex $d 1] - $x) < $drop_space - 1e-6} { set ok 0; break }
        }
        if {$ok && ($best eq "" || abs($x - $target) < abs($best - $target))} { set best $x }
    }
    if {$best eq ""} {
        error "no free metal3 drop position for $net among {$xl}"
    }
    return $best
}
