# Cell: the regulated core rail, in rows over the stage row's supply rail:
# the pass device between the VCORE and VDD buses, a pmos row, a channel of
# metal4 bias tracks joined to their pieces by metal3 drops, an nmos row
# with the resistors, the VSS bus and the MIM arrays of C_C and C_DEC.

namespace eval core_rail {
    variable spine_w 2.0        ;# VSS spine (left edge) and VCORE spine (right edge), metal3 and metal4
    variable vcore_bus_h 2.0
    variable vdd_bus_h 2.5
    variable vss_bus_h 1.5
    variable x_circuit 4.0      ;# first gate pad of each row, clear of the VSS spine
    variable island_gap 1.95    ;# last strip to the next island's strip 0: two gate pads between
    variable track_w 0.3
    variable track_pitch 0.7
    variable drop_space 0.6     ;# metal3 drops: 0.3 um wide, 0.3 um apart
    variable well_gap 2.0       ;# VDD well to the replica's VCORE well
    variable cap_rows 4
    variable cap_space 0.6      ;# Metal5 plate to plate inside an array
    variable cap_block_gap 2.6  ;# Metal5 plate to plate between C_C and C_DEC
    variable track_order {VSS g a pb nb vm su NREF}
}

# Strip plan of a device: even strips to `src`, odd strips to `drn`, each a
# {net target}, target one of rail, bar_g (beyond the gate contacts) and
# bar_r (between the diffusion and the rail).
proc core_rail::plan {ng src drn} {
    set strips {}
    for {set i 0} {$i <= $ng} {incr i} {
        lappend strips [expr {$i % 2 ? $drn : $src}]
    }
    return $strips
}

# Draw a row of devices into the cell core_rail. y_edge is the diffusion edge
# on the rail side, dir +1 when the gate contacts lie above the diffusion and
# -1 when below, bar_depth the distance from y_edge to the centre of the bars
# beyond the gate contacts. Each island is a dict: cell kind dev gate strips
# (a plan), or cell kind dev dummy 1 for a dummy finger tied to the rail;
# gate_left 1 makes the gate's drop leave from the left pad only.
# The rail itself is the caller's, from rail_gap past y_edge. Returns a
# dict: x_end (next island's strip 0), pieces ({net y xs type}, where a
# metal3 drop may leave) and extent ({x1 x2} of each island's diffusion).
proc core_rail::row {x y_edge dir rail_gap bar_depth islands} {
    variable island_gap
    set y_bar_g [expr {$y_edge + $dir * $bar_depth}]
    set y_bar_r [expr {$y_edge - $dir * 0.55}]
    set y_rail [expr {$y_edge - $dir * $rail_gap}]
    set pieces {}
    set extent {}
    set gate_side [expr {$dir > 0 ? "top" : "bottom"}]
    set rail_side [expr {$dir > 0 ? "bottom" : "top"}]
    foreach isl $islands {
        set cell [dict get $isl cell]
        set dev [dict get $isl dev]
        set dummy [expr {[dict exists $isl dummy] && [dict get $isl dummy]}]
        set g [lay::mos $cell [dict get $isl kind] $dev [expr {$dummy ? $rail_side : $gate_side}]]
        load core_rail -silent
        set fw [dict get $g fw]
        set ng [dict get $g ng]
        set p [dict get $g pitch]
        set dy [expr {$dir > 0 ? [dict get $g diff_y0] : [dict get $g diff_y1]}]
        lay::place $cell [expr {$x - [dict get $g strip0]}] [expr {$y_edge - $dy}]
        set y_far [expr {$y_edge + $dir * $fw}]
        set xs {}
        for {set i 0} {$i <= $ng} {incr i} { lappend xs [expr {$x + $i * $p}] }
        set x_last [lindex $xs end]
        dict set extent $cell [list [expr {$x - 0.15}] [expr {$x_last + 0.15}]]

        if {$dummy} {
            # gate contact, source and drain in one metal1 to the rail
            rect_y m1 [expr {$x - 0.13}] [expr {$y_edge + $dir * min(0.5, $fw)}] \
                [expr {$x_last + 0.13}] $y_rail
            set x [expr {$x_last + $island_gap}]
            continue
        }

        # gate contacts joined in metal1, out to a pad on either side
        set y_gate [expr {$y_far + $dir * 0.25}]
        rect_y m1 [expr {$x - 0.75}] [expr {$y_far + $dir * 0.14}] [expr {$x_last + 0.75}] [expr {$y_far + $dir * 0.36}]
        set pads [list [expr {$x_last + 0.6}] [expr {$x - 0.6}]]
        if {[dict exists $isl gate_left] && [dict get $isl gate_left]} {
            set pads [lrange $pads 1 1]
        }
        lappend pieces [list [dict get $isl gate] $y_gate $pads m1]

        set bars {}
        foreach xi $xs strip [dict get $isl strips] {
            lassign $strip net target
            if {$target eq "rail"} {
                rect_y m1 [expr {$xi - 0.13}] [expr {$y_edge + $dir * min(0.3, $fw / 2.0)}] \
                    [expr {$xi + 0.13}] [expr {$y_rail - $dir * 0.1}]
                continue
            }
            if {$fw >= 0.46} {
                lay::via1_column $xi [expr {min($y_edge, $y_far) + 0.13}] [expr {max($y_edge, $y_far) - 0.13}]
                set y_m2 [expr {$target eq "bar_g" ? $y_edge + $dir * 0.07 : $y_far - $dir * 0.07}]
            } else {
                # too narrow for a via column: one via on a metal1 tail on the rail side
                rect_y m1 [expr {$xi - 0.13}] [expr {$y_edge + $dir * 0.1}] [expr {$xi + 0.13}] [expr {$y_edge - $dir * 0.5}]
                lay::rect via1 [expr {$xi - 0.1}] [expr {$y_edge - $dir * 0.3 - 0.1}] [expr {$xi + 0.1}] [expr {$y_edge - $dir * 0.3 + 0.1}]
                set y_m2 [expr {$y_edge - $dir * 0.45}]
            }
            set y_bar [expr {$target eq "bar_g" ? $y_bar_g : $y_bar_r}]
            rect_y m2 [expr {$xi - 0.13}] $y_m2 [expr {$xi + 0.13}] [expr {$y_bar + $dir * ($target eq "bar_g" ? 0.15 : -0.15)}]
            dict lappend bars [list $net $target] $xi
        }
        dict for {key xl} $bars {
            lassign $key net target
            set y_bar [expr {$target eq "bar_g" ? $y_bar_g : $y_bar_r}]
            lay::rect m2 [expr {[lindex $xl 0] - 0.13}] [expr {$y_bar - 0.15}] [expr {[lindex $xl end] + 0.13}] [expr {$y_bar + 0.15}]
            lappend pieces [list $net $y_bar $xl m2]
        }
        set x [expr {$x_last + $island_gap}]
    }
    return [dict create x_end $x pieces $pieces extent $extent]
}

# A 0.4 um pad of a metal between two stacked vias, whose own pads of
# 0.3 um fall under the minimum area (M2.d, M4.d).
proc core_rail::pad {layer x y} {
    lay::rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A rectangle whose y corners may come in either order.
proc core_rail::rect_y {layer x1 y1 x2 y2} {
    lay::rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# A bus of metal1 and metal2 joined by via1 rows, with a tap row of `tap`
# (psd/psc or nsd/nsc) along its centre.
proc core_rail::bus {x1 y1 x2 y2 tap} {
    lay::rect m1 $x1 $y1 $x2 $y2
    lay::rect m2 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    lassign $tap implant contact
    lay::rect $implant [expr {$x1 + 0.3}] [expr {$yc - 0.18}] [expr {$x2 - 0.3}] [expr {$yc + 0.18}]
    lay::cut_row $contact [expr {$x1 + 0.4}] [expr {$yc - 0.08}] [expr {$x2 - 0.4}] [expr {$yc + 0.08}]
    foreach yv [list [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]] {
        lay::via_row via1 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $yv
    }
}

# Metal3 and metal4 over a bus of metal1 and metal2 from x1 to x2 and y1 to
# y2, with via2 and via3 rows, and with top 1 also Metal5 and TopMetal1
# (at least 1.64 um tall). Metal3 and its vias leave a gap around every
# metal3 drop of `segments` ({x y1 y2}) that crosses the bus.
proc core_rail::strap {x1 x2 y1 y2 segments {top 0}} {
    set h [expr {$y2 - $y1}]
    lay::rect m4 $x1 $y1 $x2 $y2
    if {$top} {
        lay::rect m5 $x1 $y1 $x2 $y2
        lay::rect m6 $x1 $y1 $x2 $y2
        foreach f {0.35 0.65} { lay::via_row via4 [expr {$x1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y1 + $f * $h}] }
        set yc [expr {($y1 + $y2) / 2.0}]
        lay::cut_row via5 [expr {$x1 + 0.2}] [expr {$yc - 0.31}] [expr {$x2 - 0.2}] [expr {$yc + 0.31}]
    }
    set gaps {}
    foreach s $segments {
        lassign $s xs s1 s2
        if {$s2 + 0.15 < $y1 - 0.25 || $s1 - 0.15 > $y2 + 0.25} continue
        lappend gaps [list [expr {$xs - 0.6}] [expr {$xs + 0.6}]]
    }
    set pieces {}
    set xa $x1
    foreach g [lsort -real -index 0 $gaps] {
        lassign $g g1 g2
        if {$g1 > $xa} { lappend pieces [list $xa $g1] }
        set xa [expr {max($xa, $g2)}]
    }
    if {$x2 > $xa} { lappend pieces [list $xa $x2] }
    foreach piece $pieces {
        lassign $piece xa xb
        if {$xb - $xa < 1.0} continue
        lay::rect m3 $xa $y1 $xb $y2
        foreach f {0.35 0.65} { lay::via_row via2 [expr {$xa + 0.15}] [expr {$xb - 0.15}] [expr {$y1 + $f * $h}] }
        foreach f {0.2 0.5 0.8} { lay::via_row via3 [expr {$xa + 0.15}] [expr {$xb - 0.15}] [expr {$y1 + $f * $h}] }
    }
}

# Choose where a drop of `net` leaves its piece at y for the track at yt:
# the first of the candidates xl that keeps drop_space from every metal3
# segment (x y1 y2) whose span comes within 0.6 um of its own. "" if none.
proc core_rail::pick_x {xl y yt segments} {
    variable drop_space
    set y1 [expr {min($y, $yt)}]
    set y2 [expr {max($y, $yt)}]
    foreach x $xl {
        set ok 1
        foreach s $segments {
            lassign $s xs s1 s2
            if {$s2 < $y1 - 0.6 || $s1 > $y2 + 0.6} continue
            if {abs($xs - $x) < $drop_space - 1e-6} { set ok 0; break }
        }
        if {$ok} { return $x }
    }
    return ""
}

proc core_rail::draw {sizes} {
    variable spine_w
    variable vcore_bus_h
    variable vdd_bus_h
    variable vss_bus_h
    variable x_circuit
    variable track_w
    variable track_pitch
    variable well_gap
    variable cap_rows
    variable cap_space
    variable cap_block_gap
    variable track_order
    variable island_gap
    foreach key {rep_n rep_p sense b1 b2 mirror ref drv su1 su2 su3 pass rref rz cc cdec} {
        set s($key) [dict get $sizes rail_$key]
    }

    # replica nmos and sense device as one row of unit fingers
    foreach key {l w ng} {
        if {abs([dict get $s(rep_n) $key] - [dict get $s(sense) $key]) > 1e-9} {
            error "rail_rep_n and rail_sense must share $key: they interleave finger by finger"
        }
    }
    if {[dict get $s(rep_n) ng] % 2} {
        error "rail_rep_n and rail_sense need an even ng for a common centroid"
    }
    set ng_pair [expr {2 * [dict get $s(rep_n) ng]}]
    set pair [dict create w [expr {2.0 * [dict get $s(rep_n) w]}] l [dict get $s(rep_n) l] ng $ng_pair]
    set dummy [dict create w [lay::finger_width $s(rep_n)] l [dict get $s(rep_n) l] ng 1]
    # Drains sit on the even strips and go alternately to vm and a, so the
    # fingers fall as vm a a vm vm a a vm: a common centroid for an even ng.
    set pair_strips {}
    for {set i 0} {$i <= $ng_pair} {incr i} {
        if {$i % 2} {
            lappend pair_strips {VSS rail}
        } elseif {($i / 2) % 2} {
            lappend pair_strips {a bar_r}
        } else {
            lappend pair_strips {vm bar_g}
        }
    }

    # ---- device and resistor cells ------------------------------------------
    set g_rz [lay::resistor_unit rppd core_rail_rz [dict get $s(rz) w] [dict get $s(rz) l]]
    set g_rref [lay::resistor_unit rppd core_rail_rref [dict get $s(rref) w] [dict get $s(rref) l]]
    set g_cc [lay::mim_unit core_rail_cc [dict get $s(cc) w] [dict get $s(cc) l]]
    set g_cdec [lay::mim_unit core_rail_cdec [dict get $s(cdec) w] [dict get $s(cdec) l]]
    load core_rail -silent

    # ---- VCORE bus and pass device ----------------------------------------------
    # The pass well keeps 2.8 um from the stage row's VCORE well below the bus.
    set pass_fw [lay::finger_width $s(pass)]
    set y_pass0 [expr {$vcore_bus_h + 0.8}]
    set y_pass1 [expr {$y_pass0 + $pass_fw}]
    set pass [row [expr {$x_circuit + 0.6}] $y_pass1 -1 0.6 [expr {$pass_fw + 0.8}] [list \
        [dict create cell core_rail_pass kind pmos dev $s(pass) gate g gate_left 1 \
            strips [plan [dict get $s(pass) ng] {VDD rail} {VCORE bar_g}]]]]
    set x_pass_end [lindex [dict get $pass extent core_rail_pass] 1]

    # ---- pmos row on the VDD bus --------------------------------------------------
    set y_vdd0 [expr {$y_pass1 + 0.6}]
    set y_vdd1 [expr {$y_vdd0 + $vdd_bus_h}]
    set y_p [expr {$y_vdd1 + 0.8}]
    set fw_p 0
    foreach key {mirror ref su3 rep_p} { set fw_p [expr {max($fw_p, [lay::finger_width $s($key)])}] }
    set depth_p [expr {$fw_p + 0.8}]
    set ng_m [dict get $s(mirror) ng]
    set prow [row [expr {$x_circuit + 0.6}] $y_p 1 0.8 $depth_p [list \
        [dict create cell core_rail_p1 kind pmos dev $s(mirror) gate pb strips [plan $ng_m {VDD rail} {nb bar_g}]] \
        [dict create cell core_rail_p2 kind pmos dev $s(mirror) gate pb strips [plan $ng_m {VDD rail} {pb bar_g}]] \
        [dict create cell core_rail_load kind pmos dev $s(mirror) gate pb strips [plan $ng_m {VDD rail} {g bar_g}]] \
        [dict create cell core_rail_ref kind pmos dev $s(ref) gate pb strips [plan [dict get $s(ref) ng] {VDD rail} {a bar_g}]] \
        [dict create cell core_rail_su3 kind pmos dev $s(su3) gate VSS strips [plan [dict get $s(su3) ng] {VDD rail} {su bar_g}]] \
    ]]
    set x_vdd_end [expr {max($x_pass_end, [dict get $prow x_end] - $island_gap + 0.75) + 0.6}]
    bus [expr {$x_circuit - 1.0}] $y_vdd0 $x_vdd_end $y_vdd1 {nsd nsc}
    lay::rect nwell [expr {$x_circuit - 1.3}] [expr {$y_pass0 - 0.31}] [expr {$x_vdd_end + 0.3}] [expr {$y_p + $fw_p + 0.31}]

    # replica pmos in its own well on VCORE, with a local VCORE rail
    set x_rep [expr {$x_vdd_end + 0.3 + $well_gap + 1.5}]
    set rep [row $x_rep $y_p 1 0.8 $depth_p [list \
        [dict create cell core_rail_rep_p kind pmos dev $s(rep_p) gate vm \
            strips [plan [dict get $s(rep_p) ng] {VCORE rail} {vm bar_g}]]]]
    lassign [dict get $rep extent core_rail_rep_p] xr1 xr2
    bus [expr {$xr1 - 0.6}] $y_vdd0 [expr {$xr2 + 0.6}] $y_vdd1 {nsd nsc}
    lay::rect nwell [expr {$xr1 - 0.9}] [expr {$y_vdd0 - 0.3}] [expr {$xr2 + 0.9}] [expr {$y_p + $fw_p + 0.31}]
    # The local rail hangs straight from the VCORE bus, as wide as itself, so
    # that the replica sees the stages' VCORE. Fed through a metal4 track, it
    # would sit a few mV under them.
    foreach m {m1 m2} {
        lay::rect $m [expr {$xr1 - 0.6}] [expr {$vcore_bus_h - 0.1}] [expr {$xr2 + 0.6}] [expr {$y_vdd0 + 0.1}]
    }
    set x_p_end [expr {$xr2 + 0.9}]

    # ---- channel ------------------------------------------------------------------
    set y_chan0 [expr {$y_p + $depth_p + 0.45}]
    set k 0
    foreach net $track_order {
        set ytrack($net) [expr {$y_chan0 + $track_w / 2.0 + $k * $track_pitch}]
        incr k
    }
    set y_chan1 [expr {$y_chan0 + $k * $track_pitch + 0.2}]

    # ---- nmos row and resistors under the VSS bus ------------------------------------
    set fw_n 0
    foreach key {rep_n b1 b2 drv su1 su2} { set fw_n [expr {max($fw_n, [lay::finger_width $s($key)])}] }
    set depth_n [expr {$fw_n + 0.8}]
    set rail_gap_n 1.0
    set res_h [expr {max([dict get $g_rref head_top] - [dict get $g_rref head_bot], \
        [dict get $g_rz head_top] - [dict get $g_rz head_bot])}]
    # the resistors' top heads sit 0.8 um under the bus, bottom heads over the channel
    set h_n [expr {max($depth_n + 0.45 + $rail_gap_n, $res_h + 0.8 + 0.6)}]
    set y_vss0 [expr {$y_chan1 + $h_n}]
    set y_vss1 [expr {$y_vss0 + $vss_bus_h}]
    set y_n [expr {$y_vss0 - $rail_gap_n}]

    # rppd R_Z at the left, under C_C
    set w_rz [dict get $s(rz) w]
    set x_rz [expr {$x_circuit + $w_rz / 2.0 + 0.2}]
    set yc_rz [expr {$y_vss0 - 0.8 - [dict get $g_rz head_top]}]
    lay::place core_rail_rz $x_rz $yc_rz
    set res_pieces {}
    foreach side {top bot} net {z g} {
        set yh [expr {$yc_rz + [dict get $g_rz head_$side]}]
        lay::rect m1 [expr {$x_rz - $w_rz / 2.0 + 0.02}] [expr {$yh - 0.15}] [expr {$x_rz + $w_rz / 2.0 - 0.02}] [expr {$yh + 0.15}]
        set y_head($net) $yh
    }
    lappend res_pieces [list g $y_head(g) [list $x_rz] m1]

    set nrow [row [expr {$x_rz + $w_rz / 2.0 + 1.6}] $y_n -1 $rail_gap_n $depth_n [list \
        [dict create cell core_rail_dummy kind nmos dev $dummy dummy 1] \
        [dict create cell core_rail_vm kind nmos dev $pair gate vm strips $pair_strips] \
        [dict create cell core_rail_dummy kind nmos dev $dummy dummy 1] \
        [dict create cell core_rail_drv kind nmos dev $s(drv) gate a strips [plan [dict get $s(drv) ng] {VSS rail} {g bar_g}]] \
        [dict create cell core_rail_su2 kind nmos dev $s(su2) gate nb strips [plan [dict get $s(su2) ng] {VSS rail} {su bar_g}]] \
        [dict create cell core_rail_su1 kind nmos dev $s(su1) gate su strips [plan [dict get $s(su1) ng] {VSS rail} {pb bar_g}]] \
        [dict create cell core_rail_b2 kind nmos dev $s(b2) gate nb strips [plan [dict get $s(b2) ng] {NREF bar_r} {pb bar_g}]] \
        [dict create cell core_rail_b1 kind nmos dev $s(b1) gate nb strips [plan [dict get $s(b1) ng] {VSS rail} {nb bar_g}]] \
    ]]

    # rppd R_REF at the right: top head on the VSS bus, bottom head NREF
    set w_rref [dict get $s(rref) w]
    set x_rref [expr {[dict get $nrow x_end] + $w_rref / 2.0}]
    set yc_rref [expr {$y_vss0 - 0.8 - [dict get $g_rref head_top]}]
    lay::place core_rail_rref $x_rref $yc_rref
    foreach side {top bot} {
        set yh [expr {$yc_rref + [dict get $g_rref head_$side]}]
        lay::rect m1 [expr {$x_rref - $w_rref / 2.0 + 0.02}] [expr {$yh - 0.15}] [expr {$x_rref + $w_rref / 2.0 - 0.02}] [expr {$yh + 0.15}]
    }
    lay::rect m1 [expr {$x_rref - $w_rref / 2.0 + 0.02}] [expr {$yc_rref + [dict get $g_rref head_top]}] \
        [expr {$x_rref + $w_rref / 2.0 - 0.02}] [expr {$y_vss0 + 0.1}]
    set xl {}
    for {set xv [expr {$x_rref - 0.3}]} {$xv > $x_rref - $w_rref / 2.0 + 0.3} {set xv [expr {$xv - 0.9}]} { lappend xl $xv }
    # a resistor narrower than 1.2 um takes one drop at its centre
    if {![llength $xl]} {
        lappend xl $x_rref
    }
    lappend res_pieces [list NREF [expr {$yc_rref + [dict get $g_rref head_bot]}] $xl m1]
    set x_n_end [expr {$x_rref + $w_rref / 2.0 + 0.6}]

    # ---- MIM arrays over the VSS bus: C_C left, C_DEC right ------------------------------
    set y_stack [expr {$y_vss1 + 1.2}]
    set y_cap0 [expr {$y_stack + 1.5}]
    set x_cap 0.0
    foreach name {cc cdec} g [list $g_cc $g_cdec] {
        set m [dict get $s($name) m]
        set px [expr {2 * [dict get $g plate_hx] + $cap_space}]
        set py [expr {2 * [dict get $g plate_hy] + $cap_space}]
        set cols [expr {($m + $cap_rows - 1) / $cap_rows}]
        set units {}
        for {set i 0} {$i < $m} {incr i} {
            set col [expr {$i / $cap_rows}]
            set rw [expr {$i % $cap_rows}]
            set xc [expr {$x_cap + [dict get $g plate_hx] + $col * $px}]
            set yc [expr {$y_cap0 + [dict get $g plate_hy] + $rw * $py}]
            lay::place core_rail_$name $xc $yc
            set unit($name,$col,$rw) [list $xc $yc]
        }
        # join plates to the right and upwards: Metal5 and TopMetal1 tabs
        for {set i 0} {$i < $m} {incr i} {
            set col [expr {$i / $cap_rows}]
            set rw [expr {$i % $cap_rows}]
            lassign $unit($name,$col,$rw) xc yc
            if {[info exists unit($name,[expr {$col + 1}],$rw)]} {
                lay::rect m5 $xc [expr {$yc - 1.0}] [expr {$xc + $px}] [expr {$yc + 1.0}]
                lay::rect m6 $xc [expr {$yc - 1.0}] [expr {$xc + $px}] [expr {$yc + 1.0}]
            }
            if {[info exists unit($name,$col,[expr {$rw + 1}])]} {
                lay::rect m5 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yc + $py}]
                lay::rect m6 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yc + $py}]
            }
        }
        set cap($name) [dict create x1 [expr {$x_cap + $cols * $px - $cap_space}] \
            y1 [expr {$y_cap0 + min($m, $cap_rows) * $py - $cap_space}]]
        set x_cap [expr {$x_cap + $cols * $px - $cap_space + $cap_block_gap}]
    }

    # ---- spines --------------------------------------------------------------------------
    set x_circuit_end [expr {max($x_vdd_end, $x_p_end, $x_n_end)}]
    set x_vc [expr {max($x_circuit_end + 1.0, [dict get $cap(cdec) x1] + 1.5) + $spine_w / 2.0}]
    set w [lay::snap [expr {$x_vc + $spine_w / 2.0 + 0.3}]]
    set x_vs [expr {0.3 + $spine_w / 2.0}]
    # VCORE bus under everything, VSS bus over the circuit
    lay::rect m1 0 0 $w $vcore_bus_h
    lay::rect m2 0 0 $w $vcore_bus_h
    foreach yv [list 0.3 [expr {$vcore_bus_h - 0.3}]] {
        lay::via_row via1 0.3 [expr {$w - 0.3}] $yv
    }
    set col_last [expr {([dict get $s(cdec) m] - 1) / $cap_rows}]
    set x_vss_end [expr {max($x_circuit_end, [lindex $unit(cdec,$col_last,0) 0] + 1.0)}]
    bus 0 $y_vss0 $x_vss_end $y_vss1 {psd psc}
    # VSS spine from the VSS bus down to the cell's bottom edge, VCORE spine
    # from the VCORE bus up to the stack under C_DEC's top plate
    foreach {xs y1 y2 yb} [list $x_vs 0 $y_vss1 [expr {($y_vss0 + $y_vss1) / 2.0}] \
            $x_vc 0 $y_stack [expr {$vcore_bus_h / 2.0}]] {
        lay::rect m3 [expr {$xs - $spine_w / 2.0}] $y1 [expr {$xs + $spine_w / 2.0}] $y2
        lay::rect m4 [expr {$xs - $spine_w / 2.0}] $y1 [expr {$xs + $spine_w / 2.0}] $y2
        lay::rect via2 [expr {$xs - $spine_w / 2.0 + 0.1}] [expr {$yb - 0.4}] [expr {$xs + $spine_w / 2.0 - 0.1}] [expr {$yb + 0.4}]
        lay::rect via3 [expr {$xs - $spine_w / 2.0 + 0.1}] [expr {$yb - 0.4}] [expr {$xs + $spine_w / 2.0 - 0.1}] [expr {$yb + 0.4}]
    }
    lay::via via4 $x_vc [expr {$y_stack - 0.3}]
    lay::topvia $x_vc [expr {$y_stack + 0.2}]
    lay::rect m5 [expr {$x_vc - 0.5}] [expr {$y_stack - 0.5}] [expr {$x_vc + 0.5}] [expr {$y_stack + 0.7}]
    # C_DEC's top plate out to the VCORE stack
    lassign $unit(cdec,$col_last,0) xc yc
    lay::rect m6 $xc [expr {$yc - 1.0}] [expr {$x_vc + 0.82}] [expr {$yc + 1.0}]
    lay::rect m6 [expr {$x_vc - 0.82}] [expr {$y_stack - 0.62}] [expr {$x_vc + 0.82}] [expr {$yc + 1.0}]
    # C_DEC's bottom plate down to the VSS bus under each bottom unit
    for {set col 0} {$col <= $col_last} {incr col} {
        lassign $unit(cdec,$col,0) xc yc
        lay::rect m5 [expr {$xc - 0.5}] [expr {$y_stack - 0.5}] [expr {$xc + 0.5}] [expr {$y_cap0 + 0.5}]
        lay::via via4 $xc $y_stack
        lay::via via3 $xc $y_stack
        pad m4 $xc $y_stack
        lay::rect m3 [expr {$xc - 0.15}] [expr {($y_vss0 + $y_vss1) / 2.0 - 0.15}] [expr {$xc + 0.15}] [expr {$y_stack + 0.15}]
        lay::via via2 $xc [expr {($y_vss0 + $y_vss1) / 2.0}]
    }

    # ---- drops -------------------------------------------------------------------------------
    # Every piece but VCORE's takes one drop (the pass drains' bar lies on the
    # VCORE bus). The pass gate goes first, from its left pad, because its
    # drop crosses the VDD bus and the pmos row and must not land where a
    # pmos piece has its only drop, whatever the pass device's width.
    set pieces {}
    foreach r [list $pass $prow $rep $nrow] {
        foreach p [dict get $r pieces] {
            if {[lindex $p 0] ne "VCORE"} { lappend pieces $p }
        }
    }
    lappend pieces {*}$res_pieces
    set segments {}
    set drops {}
    # C_C's plates: z straight up from R_Z's top head, a up from the sense drains
    set x_z [expr {$x_rz + 0.25}]
    lappend segments [list $x_z $y_head(z) $y_stack]
    foreach p $pieces {
        lassign $p net yp xl type
        if {$net eq "a" && $type eq "m2" && $yp > $y_n} {
            set x_a [pick_x $xl $yp $y_stack $segments]
            lappend segments [list $x_a $yp $y_stack]
        }
    }
    # A metal2 bar may take its drop anywhere along it, on a 0.1 um grid. The
    # pieces with the fewest positions pick first, so that a device with a
    # single drain strip is not blocked by a neighbour that had a choice.
    set ranked {}
    foreach p $pieces {
        lassign $p net yp xl type
        if {$type eq "m2" && [llength $xl] > 1} {
            set x1 [lindex $xl 0]
            set steps [expr {int(floor(([lindex $xl end] - $x1) / 0.1 + 1e-6))}]
            set xl {}
            for {set i 0} {$i <= $steps} {incr i} { lappend xl [lay::snap [expr {$x1 + 0.1 * $i}]] }
        }
        lappend ranked [list [llength $xl] [list $net $yp $xl $type]]
    }
    set pieces {}
    foreach r [lsort -integer -index 0 $ranked] { lappend pieces [lindex $r 1] }
    foreach p $pieces {
        lassign $p net yp xl type
        set xd [pick_x $xl $yp $ytrack($net) $segments]
        if {$xd eq ""} {
            error "core_rail: no free metal3 drop for $net among {$xl}"
        }
        lappend segments [list $xd [expr {min($yp, $ytrack($net))}] [expr {max($yp, $ytrack($net))}]]
        lappend drops [list $net $xd $yp $type]
    }
    foreach d $drops {
        lassign $d net xd yp type
        set yt $ytrack($net)
        if {$type eq "m1"} {
            lay::via via1 $xd $yp
            pad m2 $xd $yp
        }
        lay::via via2 $xd $yp
        lay::rect m3 [expr {$xd - 0.15}] [expr {min($yp, $yt) - 0.15}] [expr {$xd + 0.15}] [expr {max($yp, $yt) + 0.15}]
        lay::via via3 $xd $yt
        dict lappend track_xs $net $xd
    }
    dict lappend track_xs VSS $x_vs
    foreach net $track_order {
        if {![dict exists $track_xs $net]} continue
        set xl [dict get $track_xs $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xl] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xl] + 0.15}]
        lay::rect m4 $x1 [expr {$ytrack($net) - $track_w / 2.0}] $x2 [expr {$ytrack($net) + $track_w / 2.0}]
        set track($net) [list $x1 [expr {$ytrack($net) - $track_w / 2.0}] $x2 [expr {$ytrack($net) + $track_w / 2.0}]]
    }

    # ---- supply straps -------------------------------------------------------------------------
    # metal3 and metal4 over the VCORE bus, from the VSS spine to the VCORE
    # spine; over the VDD bus, which carries the core current to the pass
    # device's far end, TopMetal1 too
    strap [expr {$x_vs + $spine_w / 2.0 + 0.3}] [expr {$x_vc - $spine_w / 2.0}] 0 [expr {$vcore_bus_h - 0.1}] $segments
    strap [expr {$x_circuit - 1.0}] $x_vdd_end $y_vdd0 $y_vdd1 $segments 1

    # ---- C_C stacks: z on the bottom plate, a through TopVia1 to the top plate ----------------
    lassign $unit(cc,0,0) xc yc
    foreach xs [list $x_z $x_a] {
        if {abs($xs - $xc) > [dict get $g_cc top_hx] - 0.82} {
            error "core_rail: drop at $xs um misses C_C's first unit"
        }
    }
    if {abs($x_a - $x_z) < 1.3} {
        error "core_rail: the a and z stacks of C_C are [expr {abs($x_a - $x_z)}] um apart"
    }
    lay::via via2 $x_z $y_head(z)
    lay::via via1 $x_z $y_head(z)
    pad m2 $x_z $y_head(z)
    lay::via via2 $x_a [expr {$y_n + 0.55}]
    foreach xs [list $x_z $x_a] ys [list $y_head(z) [expr {$y_n + 0.55}]] {
        lay::rect m3 [expr {$xs - 0.15}] [expr {$ys - 0.15}] [expr {$xs + 0.15}] [expr {$y_stack + 0.15}]
        lay::via via3 $xs $y_stack
        lay::via via4 $xs $y_stack
        pad m4 $xs $y_stack
    }
    lay::rect m5 [expr {$x_z - 0.5}] [expr {$y_stack - 0.5}] [expr {$x_z + 0.5}] [expr {$y_cap0 + 0.5}]
    lay::rect m5 [expr {$x_a - 0.5}] [expr {$y_stack - 0.5}] [expr {$x_a + 0.5}] [expr {$y_stack + 0.9}]
    lay::topvia $x_a [expr {$y_stack + 0.5}]
    lay::rect m6 [expr {$x_a - 0.82}] [expr {$y_stack - 0.32}] [expr {$x_a + 0.82}] [expr {$yc - [dict get $g_cc top_hy] + 1.0}]

    set h [lay::snap [expr {max([dict get $cap(cc) y1], [dict get $cap(cdec) y1])}]]
    puts "layout: core_rail $w x $h um; pass device to [format %.2f $x_pass_end], pmos row to [format %.2f $x_p_end], nmos row to [format %.2f $x_n_end] um"
    return [dict create w $w h $h x_vs $x_vs spine_w $spine_w \
        vdd_bus [list [expr {$x_circuit - 1.0}] $y_vdd0 $x_vdd_end $y_vdd1] \
        vcore_bus [list 0 0 $w $vcore_bus_h] nref $track(NREF) nb $track(nb)]
}
