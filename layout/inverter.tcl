# Cell: one CMOS inverter stage, nmos below and pmos above. The gate bus
# between them is entered by a metal2 pad at the left edge, and the drain
# bar leaves at the right edge, so stages abut left to right. VSS and VDD
# rails with their taps run edge to edge, so abutted stages share them.

namespace eval inverter {
    variable rail_h 1.0       ;# rail height, metal1 and metal2; carries the stage current
    variable rail_gap 0.4     ;# rail to diffusion: clears the poly end and the tap implant
    variable band 1.0         ;# nmos top to pmos bottom: both gate contact rows and the n-well edge
    variable x0 0.6           ;# strip 0 of both devices: room for the input pad
    variable pad_w 0.71       ;# input pad width: two via1 cuts across
    variable bar_half 0.4     ;# half height of the drain bar and the input pad
    variable right 0.35       ;# last strip to right edge: metal1 space to the next pad
}

# Draw cell `name`; n and p are size entries {w l ng}. Returns a dict of
# cell coordinates: w h y_mid (gate/drain band centre), pad_x (input pad
# centre), pad_w, pad_via2_y (where a metal3 drop may land on the pad),
# bar_half, drops (x positions where a metal3 drop may land on the drain bar,
# at y_mid).
proc inverter::draw {name n p} {
    variable rail_h
    variable rail_gap
    variable band
    variable x0
    variable right
    variable pad_w
    variable bar_half
    set gn [lay::mos ${name}_n nmos $n top]
    set gp [lay::mos ${name}_p pmos $p bottom]
    load $name -silent

    set yn0 [expr {$rail_h + $rail_gap}]
    set ynt [expr {$yn0 + [dict get $gn fw]}]
    set ymid [expr {$ynt + $band / 2.0}]
    set yp0 [expr {$ynt + $band}]
    set ypt [expr {$yp0 + [dict get $gp fw]}]
    set yvdd [expr {$ypt + $rail_gap}]
    set h [expr {$yvdd + $rail_h}]

    # strip positions of each device, both starting at x0
    foreach dev {n p} g [list $gn $gp] {
        set xs {}
        for {set i 0} {$i <= [dict get $g ng]} {incr i} {
            lappend xs [expr {$x0 + $i * [dict get $g pitch]}]
        }
        set strips($dev) $xs
    }
    set xend [expr {max([lindex $strips(n) end], [lindex $strips(p) end])}]
    set w [lay::snap [expr {$xend + $right}]]

    # device cells: origin so that strip 0 lands on x0 and diffusion on yn0 / yp0
    lay::place ${name}_n [expr {$x0 - [dict get $gn strip0]}] [expr {$yn0 - [dict get $gn diff_y0]}]
    lay::place ${name}_p [expr {$x0 - [dict get $gp strip0]}] [expr {$yp0 - [dict get $gp diff_y0]}]

    # VSS rail and p-taps; contacts held 0.15 um off the edges so that cuts of
    # abutted stages keep their spacing
    lay::rect m1 0 0 $w $rail_h
    lay::rect psd 0 [expr {$rail_h / 2 - 0.18}] $w [expr {$rail_h / 2 + 0.18}]
    lay::cut_row psc 0.15 [expr {$rail_h / 2 - 0.08}] [expr {$w - 0.15}] [expr {$rail_h / 2 + 0.08}]
    # VDD rail and n-taps in the n-well, which spans the pmos and the rail
    lay::rect nwell 0 [expr {$yp0 - 0.4}] $w $h
    # n-taps stop 0.3 um short of the edges: the well encloses them at the row's ends (NW.e)
    lay::rect nsd 0.3 [expr {$yvdd + $rail_h / 2 - 0.18}] [expr {$w - 0.3}] [expr {$yvdd + $rail_h / 2 + 0.18}]
    lay::cut_row nsc 0.4 [expr {$yvdd + $rail_h / 2 - 0.08}] [expr {$w - 0.4}] [expr {$yvdd + $rail_h / 2 + 0.08}]
    lay::rect m1 0 $yvdd $w $h

    # both rails doubled in metal2, which the drain strips stop short of
    foreach y0 [list 0 $yvdd] {
        lay::rect m2 0 $y0 $w [expr {$y0 + $rail_h}]
        foreach f {0.2 0.8} { lay::via_row via1 0.15 [expr {$w - 0.15}] [expr {$y0 + $f * $rail_h}] }
    }

    # sources (even strips) down to VSS and up to VDD in metal1; drains (odd
    # strips) through via1 columns into metal2 that meets the drain bar
    set xdrain {}
    foreach x $strips(n) i [lsearch -all $strips(n) *] {
        if {$i % 2 == 0} {
            lay::rect m1 [expr {$x - 0.13}] [expr {$rail_h / 2}] [expr {$x + 0.13}] [expr {$yn0 + 0.3}]
        } else {
            lay::via1_column $x [expr {$yn0 + 0.13}] [expr {$ynt - 0.13}]
            lay::rect m2 [expr {$x - 0.13}] [expr {$yn0 + 0.07}] [expr {$x + 0.13}] $ymid
            lappend xdrain $x
        }
    }
    foreach x $strips(p) i [lsearch -all $strips(p) *] {
        if {$i % 2 == 0} {
            lay::rect m1 [expr {$x - 0.13}] [expr {$ypt - 0.3}] [expr {$x + 0.13}] [expr {$yvdd + $rail_h / 2}]
        } else {
            lay::via1_column $x [expr {$yp0 + 0.13}] [expr {$ypt - 0.13}]
            lay::rect m2 [expr {$x - 0.13}] $ymid [expr {$x + 0.13}] [expr {$ypt - 0.07}]
            lappend xdrain $x
        }
    }
    set xd0 [tcl::mathfunc::min {*}$xdrain]

    # gate bus: both rows of gate contacts and the space between, out to the pad
    lay::rect m1 0 [expr {$ynt + 0.14}] [expr {$xend + 0.13}] [expr {$yp0 - 0.14}]
    # input pad at the left edge, which the previous stage's drain bar meets:
    # a 2 x 2 via1 array onto the gate bus, since one cut alone puts 9 Ohm
    # in series with every gate of the stage
    if {$xd0 - 0.13 - $pad_w < 0.21 - 1e-6} {
        error "inverter $name: first drain strip at $xd0 um leaves no room for the input pad"
    }
    lay::rect m2 0 [expr {$ymid - $bar_half}] $pad_w [expr {$ymid + $bar_half}]
    lay::rect via1 0.05 [expr {$ymid - 0.31}] [expr {$pad_w - 0.05}] [expr {$ymid + 0.31}]
    # drain bar to the right edge
    lay::rect m2 [expr {$xd0 - 0.13}] [expr {$ymid - $bar_half}] $w [expr {$ymid + $bar_half}]

    # where a metal3 drop may land on the drain bar: over every strip
    set drops {}
    foreach x [lsort -real -unique [concat $strips(n) $strips(p)]] {
        if {$x >= $xd0 - 1e-6} { lappend drops $x }
    }
    return [dict create w $w h $h y_mid $ymid pad_x [expr {$pad_w / 2.0}] pad_w $pad_w \
        pad_via2_y $ymid bar_half $bar_half drops $drops strips_n $strips(n) strips_p $strips(p)]
}
