# Drawing helpers shared by the cell scripts (no cell of its own): snapped
# rectangles in um, via cuts, labels, and device cells drawn by the kit's
# Magic generators, with the positions of their contact strips.
# Magic runs with `units microns` (the kit's magicrc); the grid is 5 nm.

namespace eval lay {
    # Generator rules (ihp-sg13g2.tcl ruleset) that fix where strips fall.
    variable gate_to_diffcont 0.19
    variable diff_surround 0.07
    variable contact_size 0.16
    # Poly beyond the gate on a side with a gate contact, and without one.
    variable ext_contact 0.37
    variable ext_plain 0.18
}

# Round to the 5 nm manufacturing grid.
proc lay::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# A via cut region (Magic contact type) of 0.2 um square at (x, y), with
# 0.3 um pads of the metals below and above: 0.055 um enclosure all round.
proc lay::via {type x y} {
    set pads [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    foreach m $pads {
        rect $m [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A row of cut regions of `type` (a contact or a via) over x1..x2 and y1..y2,
# drawn as pieces of at most 2 um with 0.3 um between them (the layers around
# are the caller's). Magic's resistance extraction lumps each cut region at
# its centre, so one long region would join the two ends of a bus at its middle.
proc lay::cut_row {type x1 y1 x2 y2} {
    set pieces [expr {max(1, int(ceil(($x2 - $x1 + 0.3) / 2.3)))}]
    set piece_w [expr {($x2 - $x1 + 0.3) / $pieces - 0.3}]
    for {set i 0} {$i < $pieces} {incr i} {
        set xa [expr {$x1 + $i * ($piece_w + 0.3)}]
        rect $type $xa $y1 [expr {$xa + $piece_w}] $y2
    }
}

# A row of via cuts 0.2 um tall about y, from x1 to x2.
proc lay::via_row {type x1 x2 y} {
    cut_row $type $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# A column of via1 cuts along a contact strip from y1 to y2 (metals drawn by the caller).
proc lay::via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# A port label on metal, painted in the current cell so that it binds there.
proc lay::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $index
}

# An internal node label on metal (N1, N2): a label, not a port.
proc lay::node_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
}

# Place cell `child` with its origin at (x, y) of the current cell.
proc lay::place {child x y} {
    box values 0 0 0 0
    getcell $child child 0 0 parent [snap $x] [snap $y]
}

# Finger width of a MOS entry of the sizes (w is the total over ng fingers).
# A finger under 0.3 um must be a whole number of 10 nm (kit PCell trap).
proc lay::finger_width {dev} {
    set fw [expr {[dict get $dev w] / double([dict get $dev ng])}]
    set fw5 [expr {round($fw / 0.005) * 0.005}]
    if {abs($fw - $fw5) > 1e-6} {
        error "finger width $fw um of $dev is off the 5 nm grid"
    }
    if {$fw5 < 0.3 && abs($fw5 / 0.01 - round($fw5 / 0.01)) > 1e-6} {
        error "finger width $fw5 um is under 0.3 um and no multiple of 10 nm"
    }
    if {$fw5 < 0.3} {
        error "finger width $fw5 um: these cells need fingers of at least 0.3 um (no dogbone)"
    }
    return $fw5
}

# Draw a multi-finger MOS in its own cell `name` with the kit generator, no
# vias (they are drawn by the stage, see the architecture's M2.d trap), gate
# contacts on the side `gate` (top or bottom), all gates joined in metal1.
# Returns the geometry relative to the device cell's origin:
#   pitch, strip0 (x of strip 0), diff_y0, diff_y1 (diffusion bottom, top).
# Strip i (0..ng) is a source/drain contact column at strip0 + i*pitch.
proc lay::mos {name kind dev gate} {
    variable gate_to_diffcont
    variable ext_contact
    variable ext_plain
    set fw [finger_width $dev]
    set l [snap [dict get $dev l]]
    set ng [dict get $dev ng]
    if {$gate eq "top"} {
        set topc 1; set botc 0
        # the generator centres the poly extent, so the gate shifts down
        set dy [expr {-($ext_contact - $ext_plain) / 2.0}]
    } else {
        set topc 0; set botc 1
        set dy [expr {($ext_contact - $ext_plain) / 2.0}]
    }
    set params [dict create w $fw l $l nf $ng m 1 guard 0 topc $topc botc $botc \
        conn_gates [expr {$ng > 1}] viasrc 0 viadrn 0 viagate 0 doports 0 \
        diffcov 100 polycov 100 full_metal 1]
    load $name -silent
    box values 0 0 0 0
    if {$kind eq "nmos"} {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $params]
    } else {
        sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $params]
    }
    units microns
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    return [dict create pitch $pitch strip0 [expr {-$ng * $pitch / 2.0}] \
        diff_y0 [expr {$dy - $fw / 2.0}] diff_y1 [expr {$dy + $fw / 2.0}] \
        ng $ng fw $fw l $l]
}

# Draw one straight resistor unit of kind rppd or rhigh in its own cell
# `name` (bar contacts off, 'bar 0', CntB.h1). Returns the head contact
# centres relative to its origin. finish_gds.py adds the nSD that Magic
# leaves out over every cell whose name ends in _rhigh, so an rhigh cell
# must be named so.
proc lay::resistor_unit {kind name w l} {
    if {$kind ni {rppd rhigh}} {
        error "resistor cell $name: kind $kind is neither rppd nor rhigh"
    }
    if {$kind eq "rhigh" && ![string match *_rhigh $name]} {
        error "rhigh cell $name: the name must end in _rhigh for finish_gds.py"
    }
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0 snake 0]]
    units microns
    # head contact centre: body end plus res_to_endcont (0.28 um for both)
    set yh [expr {$l / 2.0 + 0.28}]
    return [dict create head_top $yh head_bot [expr {-$yh}] w $w l $l]
}

# A TopVia1 (Magic via5) at (x, y): a 0.62 um cut region inside a 1.0 um
# Metal5 pad, under a 1.64 um TopMetal1 pad (TM1.a).
proc lay::topvia {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Draw one cap_cmim unit in its own cell `name` (no guard ring, which would
# make it a cap_rfcmim). Returns half the Metal5 plate and half the top
# plate (TopMetal1 over the MIM contact) in x and y, about the origin.
proc lay::mim_unit {name w l} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $w l $l nx 1 ny 1 doports 0]]
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [dict create plate_hx [expr {($x2 - $x1) / 2.0}] plate_hy [expr {($y2 - $y1) / 2.0}] \
        top_hx [expr {$w / 2.0 - 0.2}] top_hy [expr {$l / 2.0 - 0.2}]]
}
