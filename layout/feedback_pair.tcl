# Cell: the feedback pair M_GF and M_LF side by side in one row, same
# orientation (gate contacts below, sources on even strips), each with
# dummy fingers of its L and finger width at the row's ends. V_C is one
# metal1 gate line under both devices. Dummies have gate, source and drain on
# VSS: their metal1 runs up to the VSS rail of the stage row above, which the
# cell's top edge meets. Each device's drains (odd strips) join a metal2 bar
# above it, its sources (even strips) a metal2 bar below it.

namespace eval feedback_pair {
    variable gap 0.6          ;# diffusion to diffusion between islands
    variable top 0.8          ;# diffusion top to the cell's top edge (the VSS rail)
    variable bottom 1.1       ;# cell bottom to diffusion bottom: gate line and source bar
    variable stub_h 0.8       ;# M_LF strips doubled in metal2 this far into the finger
}

# Draw cell `name` from size entries gf (M_GF) and lf (M_LF); the two must
# share L and finger width (they track each other). Nets name the bars:
# gf_d gf_s lf_d lf_s. Returns a dict: w h, vc (metal1 gate line rect), and
# bars: a list of {net y x_list reach}, a metal3 drop may land on the bar at
# (x, y), and the bar may be stretched in metal2 over the outer dummy as far
# as the x range reach.
proc feedback_pair::draw {name gf lf nets} {
    variable gap
    variable top
    variable bottom
    variable stub_h
    set fw [lay::finger_width $gf]
    if {abs($fw - [lay::finger_width $lf]) > 1e-6 || abs([dict get $gf l] - [dict get $lf l]) > 1e-6} {
        error "M_GF and M_LF must share L and finger width"
    }
    set dum [dict create w $fw l [dict get $gf l] ng 1]
    set gd [lay::mos ${name}_dum nmos $dum top]
    set gg [lay::mos ${name}_gf nmos $gf bottom]
    set gl [lay::mos ${name}_lf nmos $lf bottom]
    load $name -silent

    set yb $bottom
    set yt [expr {$yb + $fw}]
    set h [expr {$yt + $top}]
    set bar_top_y [expr {$yt + 0.35}]
    set bar_bot_y [expr {$yb - 0.75}]

    # islands left to right: strip 0 of each at x, diffusion edges 0.15 outside
    set x [expr {0.45}]
    set x_dummy_start $x
    set bars {}
    foreach cell [list ${name}_dum ${name}_gf ${name}_lf ${name}_dum] g [list $gd $gg $gl $gd] \
            role {dummy gf lf dummy} {
        set p [dict get $g pitch]
        set ng [dict get $g ng]
        lay::place $cell [expr {$x - [dict get $g strip0]}] [expr {$yb - [dict get $g diff_y0]}]
        set xs {}
        for {set i 0} {$i <= $ng} {incr i} { lappend xs [expr {$x + $i * $p}] }
        if {$role eq "dummy"} {
            # gate contact, source and drain of the dummy all in one metal1 to VSS
            lay::rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$yt - 0.5}] [expr {[lindex $xs end] + 0.13}] $h
        } else {
            # M_LF's strips are doubled in metal2 only for stub_h next to their
            # bar: drain and source strips side by side along the whole finger
            # couple N1 to N2 across stage 2, which adds peaking.
            set odd {}; set even {}
            foreach xi $xs i [lsearch -all $xs *] {
                if {$role eq "lf"} {
                    set yd1 [expr {$i % 2 ? $yt - $stub_h : $yb + 0.07}]
                    set yd2 [expr {$i % 2 ? $yt - 0.07 : $yb + $stub_h}]
                } else {
                    set yd1 [expr {$yb + 0.07}]
                    set yd2 [expr {$yt - 0.07}]
                }
                lay::via1_column $xi [expr {$yd1 + 0.06}] [expr {$yd2 - 0.06}]
                if {$i % 2} {
                    lay::rect m2 [expr {$xi - 0.13}] $yd1 [expr {$xi + 0.13}] [expr {$bar_top_y + 0.15}]
                    lappend odd $xi
                } else {
                    lay::rect m2 [expr {$xi - 0.13}] [expr {$bar_bot_y - 0.15}] [expr {$xi + 0.13}] $yd2
                    lappend even $xi
                }
            }
            lay::rect m2 [expr {[lindex $odd 0] - 0.13}] [expr {$bar_top_y - 0.15}] [expr {[lindex $odd end] + 0.13}] [expr {$bar_top_y + 0.15}]
            lay::rect m2 [expr {[lindex $even 0] - 0.13}] [expr {$bar_bot_y - 0.15}] [expr {[lindex $even end] + 0.13}] [expr {$bar_bot_y + 0.15}]
            lappend bars [list [dict get $nets ${role}_d] $bar_top_y $odd $role]
            lappend bars [list [dict get $nets ${role}_s] $bar_bot_y $even $role]
            set xlast [lindex $xs end]
        }
        set x_dummy_end [lindex $xs end]
        set x [expr {[lindex $xs end] + 0.3 + $gap}]
    }
    set reached {}
    foreach b $bars {
        lassign $b net y_bar xl role
        set reach [expr {$role eq "gf" ? [list $x_dummy_start [lindex $xl 0]] : [list [lindex $xl end] $x_dummy_end]}]
        lappend reached [list $net $y_bar $xl $reach]
    }
    set bars $reached
    set w [lay::snap [expr {$x - $gap - 0.15 + 0.3}]]
    # V_C: one metal1 line over both devices' gate contacts, out to the left edge
    set vc [list 0 [expr {$yb - 0.36}] [expr {$xlast + 0.13}] [expr {$yb - 0.14}]]
    lay::rect m1 {*}$vc
    return [dict create w $w h $h vc $vc bars $bars]
}
