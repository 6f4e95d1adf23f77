# Cell: the rppd feedback resistors R_L0 and R_G0, drawn as equal straight
# units side by side (R_L0 / R_G0 is a ratio of unit counts, so the two track
# over process). A resistor of several units is a series chain: heads of
# neighbouring units joined in metal1, alternately at the bottom and the top.
# A chain's two ends are its terminals: via1 and via2 on the head, where a
# metal3 drop leaves upwards.

namespace eval rppd_pair {
    variable gap 0.6          ;# body to body; EXTBlock of neighbours merges (finish_gds.py)
    variable margin 0.5       ;# head contact centre to the cell's top and bottom edges
}

# Draw cell `name` from the size entries of the resistors, in order
# `resistors`: a list of {entry net_start net_end}. Returns a dict: w h and
# terminals, a list of {net x y top|bottom}: metal3 leaves from (x, y) upwards.
proc rppd_pair::draw {name resistors} {
    variable gap
    variable margin
    set first [lindex $resistors 0 0]
    set w [dict get $first w]
    set l [dict get $first l]
    foreach r $resistors {
        if {[dict get [lindex $r 0] w] != $w || [dict get [lindex $r 0] l] != $l} {
            error "all rppd units must share w and l (they are one unit)"
        }
        if {[dict get [lindex $r 0] b] != 0} {
            error "rppd units are straight: b must be 0"
        }
    }
    if {$w < 1.0} {
        error "rppd unit narrower than 1 um: two metal3 columns do not fit over its heads"
    }
    set g [lay::resistor_unit rppd ${name}_unit $w $l]
    load $name -silent

    set yc [expr {$margin - [dict get $g head_bot]}]
    set yh(top) [expr {$yc + [dict get $g head_top]}]
    set yh(bottom) [expr {$yc + [dict get $g head_bot]}]
    set h [expr {$yh(top) + $margin}]
    set pitch [expr {$w + $gap}]
    set hw [expr {$w / 2.0}]

    set cx [expr {0.3 + $hw}]
    set terminals {}
    foreach r $resistors {
        lassign $r entry net_start net_end
        set units [dict get $entry units]
        for {set j 0} {$j < $units} {incr j} {
            lay::place ${name}_unit $cx $yc
            # metal1 over each head contact (the generator's is only 0.16 um tall)
            foreach side {top bottom} {
                lay::rect m1 [expr {$cx - $hw + 0.02}] [expr {$yh($side) - 0.15}] [expr {$cx + $hw - 0.02}] [expr {$yh($side) + 0.15}]
            }
            # a unit enters at the top when j is even, and leaves at the other head
            set in_side [expr {$j % 2 ? "bottom" : "top"}]
            set out_side [expr {$j % 2 ? "top" : "bottom"}]
            # in a chain of several units no unit holds both terminals, so both
            # metal3 columns over a terminal's head are free
            set pair [expr {$units > 1}]
            if {$j == 0} {
                lappend terminals {*}[terminal $cx $hw $yh($in_side) $in_side $net_start $pair]
            }
            if {$j == $units - 1} {
                lappend terminals {*}[terminal $cx $hw $yh($out_side) $out_side $net_end $pair]
            } else {
                # series joint to the next unit's head on the same side
                lay::rect m1 $cx [expr {$yh($out_side) - 0.15}] [expr {$cx + $pitch}] [expr {$yh($out_side) + 0.15}]
            }
            set cx [expr {$cx + $pitch}]
        }
    }
    set wcell [lay::snap [expr {$cx - $pitch + $hw + 0.3}]]
    return [dict create w $wcell h $h terminals $terminals]
}

# Via1 and via2 on a head for a terminal: the metal3 column sits right of
# centre on a top head and left of centre on a bottom head, so a drop from a
# bottom head passes beside the top head's via2 of the same unit. With `pair`
# set, both columns carry a via1, a via2 and a drop of their own: every single
# cut on the way to the track adds about 9 Ohm in series with the resistor.
# Returns the terminals made, each {net x y side}.
proc rppd_pair::terminal {cx hw yh side net pair} {
    # 0.28 um either side of centre on a 1 um unit: 0.26 um between the columns
    set off [expr {$hw / 2.0 + 0.03}]
    set xm [expr {$side eq "top" ? $cx + $off : $cx - $off}]
    set xv [expr {$side eq "top" ? $cx - $off : $cx + $off}]
    lay::rect m2 [expr {$cx - $hw + 0.02}] [expr {$yh - 0.15}] [expr {$cx + $hw - 0.02}] [expr {$yh + 0.15}]
    lay::via1_column $xv [expr {$yh - 0.1}] [expr {$yh + 0.1}]
    lay::via via2 $xm $yh
    if {!$pair} {
        return [list [list $net $xm $yh $side]]
    }
    lay::via1_column $xm [expr {$yh - 0.1}] [expr {$yh + 0.1}]
    lay::via via2 $xv $yh
    return [list [list $net $xm $yh $side] [list $net $xv $yh $side]]
}
