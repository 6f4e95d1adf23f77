# device.test: the device tables against separate ngspice runs of
# tests/cases/device and against hand physics.

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck_dir [file join $here cases device]
set kit ihp-sg13g2
source [file join $root woosize lib tables.tcl]

if {[info exists ::env(WOOSIZE_TABLES)] && $::env(WOOSIZE_TABLES) ne ""} {
    set tables_dir $::env(WOOSIZE_TABLES)
} else {
    set tables_dir [file join $root build tables]
}

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set temp_dir [file join $base woosize_device_[pid]_[clock microseconds]]
file mkdir $temp_dir

# ---- helpers ----------------------------------------------------------------

# Figures of the tables at a point. A missing folder or table is an error
# that tells the reader to build the tables, so such a test fails.
proc table {kind device corner temp_c l_um finger_width_um point} {
    if {![file isdirectory $::tables_dir]} {
        return -code error "$::tables_dir: no table folder; run `make tables`"
    }
    if {[catch {::tables::query $::tables_dir $kind $device $corner $temp_c \
            $l_um $finger_width_um $point} figures]} {
        return -code error "$figures; run `make tables` if a table is missing"
    }
    return $figures
}

proc table_figure {name args} {
    dict get [table {*}$args] $name
}

# "ok" when got is within the relative tolerance of want, else both figures.
proc within {got want tolerance} {
    if {![string is double -strict $got] || ![string is double -strict $want] || $want == 0.0} {
        return "not comparable: got '$got', want '$want'"
    }
    set error [expr {($got - $want) / abs($want)}]
    if {abs($error) <= $tolerance} {
        return ok
    }
    return [format "got %.6g, want %.6g (%+.2f %%)" $got $want [expr {100.0 * $error}]]
}

# Runs one deck of tests/cases/device in its own folder beside the kit's
# .spiceinit; returns its `name = value` lines as a dict.
proc run_deck {name} {
    global kit
    set deck [file join $::deck_dir $name]
    if {![file isfile $deck]} {
        return -code error "$deck: missing deck"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set, so the kit's .spiceinit can't be found"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        return -code error "$spiceinit: missing, the kit $kit is not installed"
    }
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }

    set run_dir [file join $::temp_dir [file rootname $name]]
    file mkdir $run_dir
    file copy -force $deck [file join $run_dir $name]
    file copy -force $spiceinit [file join $run_dir .spiceinit]
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    set saved [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b $name > ngspice.out 2> ngspice.err} message]
    cd $saved

    set texts {}
    foreach file {ngspice.out ngspice.err} {
        set chan [open [file join $run_dir $file] r]
        lappend texts [read $chan]
        close $chan
    }
    lassign $texts out err
    if {$status} {
        return -code error "ngspice $name failed: $message [string trim $err]"
    }
    foreach line [split $err \n] {
        if {[regexp -nocase {error} $line]} {
            return -code error "ngspice $name: $line"
        }
    }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                return -code error "ngspice $name: $key = '$value' is not a number"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

# One figure of a deck; every deck runs once.
proc deck_figure {name key} {
    global deck_results
    if {![info exists deck_results($name)]} {
        set deck_results($name) [run_deck $name]
    }
    if {![dict exists $deck_results($name) $key]} {
        return -code error "ngspice $name printed no $key"
    }
    dict get $deck_results($name) $key
}

# Total width of the deck's device, from its instance line.
proc deck_width_um {name} {
    set chan [open [file join $::deck_dir $name] r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^XM1 .* w=([0-9.]+)u } $text -> width_um]} {
        return -code error "$name: no XM1 line with w=...u"
    }
    return $width_um
}

# Finger count of the deck's device, from its instance line.
proc deck_fingers {name} {
    set chan [open [file join $::deck_dir $name] r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^XM1 .* ng=([0-9]+)} $text -> fingers]} {
        return -code error "$name: no XM1 line with ng=..."
    }
    return $fingers
}

# q/kT at a temperature in C.
proc q_over_kt {temp_c} {
    set q_coulomb 1.602176634e-19
    set k_boltzmann 1.380649e-23
    expr {$q_coulomb / ($k_boltzmann * ($temp_c + 273.15))}
}

# The names of values in increasing order of their figures, joined by <,
# or the figures when two are equal.
proc increasing {figures} {
    set pairs {}
    dict for {name value} $figures {
        lappend pairs [list $name $value]
    }
    set sorted [lsort -real -index 1 $pairs]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 1] == [lindex $sorted [expr {$i - 1}] 1]} {
            return "equal figures: $figures"
        }
    }
    join [lmap pair $sorted {lindex $pair 0}] " < "
}

# R_on at an overdrive V_GS - V_t, from the triode table's own vt_v, linear
# between the V_GS points that bracket it.
proc r_on_at_overdrive {device finger_width_um l_um vsb_v overdrive_v} {
    set previous {}
    for {set i 0} {$i <= 132} {incr i} {
        set vgs_v [expr {$i * 0.01}]
        set figures [table triode $device tt 27 $l_um $finger_width_um \
            [list vgs_v $vgs_v vsb_v $vsb_v]]
        set now [list [expr {$vgs_v - [dict get $figures vt_v]}] [dict get $figures r_on_w_ohm_um]]
        if {$previous ne {}} {
            lassign $previous low_v low_r
            lassign $now high_v high_r
            if {$low_v <= $overdrive_v && $overdrive_v <= $high_v && $high_v > $low_v} {
                set t [expr {($overdrive_v - $low_v) / ($high_v - $low_v)}]
                return [expr {$low_r + $t * ($high_r - $low_r)}]
            }
        }
        set previous $now
    }
    return -code error "$device: V_GS - V_t = $overdrive_v V is not reached between 0 and 1.32 V"
}

# R_on must halve, within 25 %, when the overdrive doubles.
proc halving_verdict {ratio} {
    if {abs($ratio - 2.0) <= 0.25 * 2.0} {
        return ok
    }
    format "R(0.25 V) / R(0.5 V) = %.4g, want 2 within 25 %%" $ratio
}

# The rppd widths that grid lacks, lengths outside its lengths and bends
# other than 0 of one resistor chain of tia_sizes.
proc resistor_misses {name size grid} {
    set kind rppd
    if {![dict exists $grid resistors $kind]} {
        return [list "$name: $kind is not characterised"]
    }
    set spec [dict get $grid resistors $kind]
    set misses {}
    set w_um [dict get $size w]
    if {![tcl::mathfunc::max 0 {*}[lmap w [dict get $spec widths_um] {expr {abs($w - $w_um) < 1e-6}}]]} {
        lappend misses "$name: $kind width [format %g $w_um] um"
    }
    set l_um [dict get $size l]
    set lengths [lsort -real [dict get $spec lengths_um]]
    if {$l_um < [lindex $lengths 0] - 1e-6 || $l_um > [lindex $lengths end] + 1e-6} {
        lappend misses "$name: $kind length [format %g $l_um] um"
    }
    if {[dict get $size b] != 0} {
        lappend misses "$name: $kind b = [dict get $size b]"
    }
    return $misses
}

# Lengths and finger widths of tia_sizes that grid lacks, with the resistor
# misses of resistor_misses; an unknown device name is an error. The rail's
# start-up devices, driver, zero resistor and capacitors are in no model, so
# they need no table. The pass device is read per um of width from the
# table's finger, so only its length must be on the grid.
proc size_misses {sizes grid} {
    set misses {}
    dict for {name size} $sizes {
        set length_only 0
        switch -glob -- $name {
            rg0 - rl0 - rail_rref {
                lappend misses {*}[resistor_misses $name $size $grid]
                continue
            }
            rail_su1 - rail_su2 - rail_su3 - rail_drv - rail_rz - rail_cc - rail_cdec continue
            rail_pass {set device sg13_lv_pmos; set length_only 1}
            rail_mirror - rail_ref {set device sg13_lv_pmos}
            rail_sense - rail_b1 - rail_b2 {set device sg13_lv_nmos}
            *_n - mgf - mlf {set device sg13_lv_nmos}
            *_p {set device sg13_lv_pmos}
            default {return -code error "tia_sizes: no device type is known for '$name'"}
        }
        set l_um [dict get $size l]
        set finger_width_um [expr {[dict get $size w] / double([dict get $size ng])}]
        if {![dict exists $grid devices $device]} {
            lappend misses "$name: $device is not characterised"
            continue
        }
        set lengths [dict get $grid lengths_um]
        if {![tcl::mathfunc::max 0 {*}[lmap l $lengths {expr {abs($l - $l_um) < 1e-6}}]]} {
            lappend misses "$name: L = $l_um um"
        }
        if {$length_only} continue
        set widths [dict get $grid devices $device finger_widths_um]
        if {![tcl::mathfunc::max 0 {*}[lmap w $widths {expr {abs($w - $finger_width_um) < 1e-6}}]]} {
            lappend misses "$name: finger width [format %g $finger_width_um] um"
        }
    }
    return $misses
}

# The variable a Tcl file sets, read in a safe interpreter.
proc safe_value {path variable} {
    set chan [open $path r]
    set script [read $chan]
    close $chan
    set reader [interp create -safe]
    if {[catch {$reader eval $script} message]} {
        interp delete $reader
        return -code error "$path: $message"
    }
    if {![$reader eval [list info exists $variable]]} {
        interp delete $reader
        return -code error "$path sets no `$variable`"
    }
    set value [$reader eval [list set $variable]]
    interp delete $reader
    return $value
}

# ---- the checks themselves --------------------------------------------------

test device-within-1 {1 % passes 0.99 % and fails 1.01 % either way} {
    list [within 1.0099 1.0 0.01] [within 0.9901 1.0 0.01] \
        [string match got* [within 1.0101 1.0 0.01]] [string match got* [within 0.9899 1.0 0.01]]
} {ok ok 1 1}

test device-halving-1 {the halving check takes 2 within 25 % and nothing past it} {
    lmap ratio {2.0 1.51 2.49 1.49 2.51 1.0 4.0 0.5} {
        expr {[halving_verdict $ratio] eq "ok"}
    }
} {1 1 1 0 0 0 0 0}

test device-increasing-1 {increasing orders unequal figures in both orders} {
    list [increasing {ss 1.0 tt 2.0 ff 3.0}] [increasing {ff 3.0 tt 2.0 ss 1.0}] \
        [string match equal* [increasing {ss 1.0 tt 1.0 ff 3.0}]]
} {{ss < tt < ff} {ss < tt < ff} 1}

test device-sizes-check-1 {a length or finger width just off the grid is a miss} {
    set grid {lengths_um {0.25 0.5} devices {sg13_lv_nmos {finger_widths_um {2 5}}
        sg13_lv_pmos {finger_widths_um {4}}} resistors {rppd {widths_um {1.0} lengths_um {1.0 2.5}}}}
    list [size_misses {a_n {w 6.0 l 0.25 ng 3} a_p {w 12.0 l 0.5 ng 3} rg0 {w 1.0 l 1.665 b 0 units 4}} $grid] \
        [size_misses {a_n {w 6.0 l 0.26 ng 3}} $grid] \
        [size_misses {a_p {w 12.3 l 0.25 ng 3}} $grid] \
        [catch {size_misses {m9 {w 1.0 l 0.25 ng 1}} $grid}]
} {{} {{a_n: L = 0.26 um}} {{a_p: finger width 4.1 um}} 1}

test device-sizes-check-3 {the rail: rppd just outside its lengths is a miss, the pass device's finger width is not, its length is} {
    set grid {lengths_um {0.13 0.25 1.0} devices {sg13_lv_nmos {finger_widths_um {2 5}}
        sg13_lv_pmos {finger_widths_um {4}}} resistors {rppd {widths_um {1.0} lengths_um {1.0 8.0}}}}
    list [size_misses {rail_rref {w 1.0 l 4.4 b 0} rail_pass {w 390.0 l 0.13 ng 39} rail_su3 {w 0.3 l 20.0 ng 1}} $grid] \
        [size_misses {rail_rref {w 1.0 l 8.01 b 0}} $grid] \
        [size_misses {rail_pass {w 390.0 l 0.18 ng 39}} $grid] \
        [size_misses {rail_b1 {w 25.0 l 1.0 ng 4}} $grid]
} {{} {{rail_rref: rppd length 8.01 um}} {{rail_pass: L = 0.18 um}} {{rail_b1: finger width 6.25 um}}}

test device-sizes-check-2 {an rppd width off the grid, a length just outside its lengths or b = 1 is a miss} {
    set grid {lengths_um {0.25} devices {} resistors {rppd {widths_um {1.0 2.0} lengths_um {1.0 2.5}}}}
    list [size_misses {rg0 {w 1.0 l 1.0 b 0 units 4} rl0 {w 2.0 l 2.5 b 0 units 5}} $grid] \
        [size_misses {rg0 {w 1.5 l 1.665 b 0 units 4}} $grid] \
        [size_misses {rg0 {w 1.0 l 0.999 b 0 units 4}} $grid] \
        [size_misses {rl0 {w 2.0 l 2.501 b 0 units 5}} $grid] \
        [size_misses {rg0 {w 1.0 l 1.665 b 1 units 4}} $grid] \
        [size_misses {rg0 {w 1.0 l 1.665 b 0 units 4}} {lengths_um {0.25} devices {}}]
} {{} {{rg0: rppd width 1.5 um}} {{rg0: rppd length 0.999 um}} {{rl0: rppd length 2.501 um}} {{rg0: rppd b = 1}} {{rg0: rppd is not characterised}}}

# ---- sizes on the grid ------------------------------------------------------

test device-sizes-1 {every length, finger width and resistor size of design/tia.sizes.tcl that a model reads is in char/grid.tcl} {
    set sizes [safe_value [file join $root design tia.sizes.tcl] tia_sizes]
    set grid [safe_value [file join $root char grid.tcl] grid]
    size_misses $sizes $grid
} {}

# ---- second simulation: gm/ID table at one point ----------------------------

set op_point {vgs_v 0.6 vds_v 0.6 vsb_v 0.3}
foreach {device finger_width_um deck} {
    sg13_lv_nmos 2 nmos_op.sp
    sg13_lv_pmos 4 pmos_op.sp
} {
    set tag [string range $device 8 end]

    test device-op-$tag-id "$device I_D/W at V_GS = V_DS = 0.6 V, V_SB = 0.3 V against $deck within 1 %" -body {
        set want [table_figure id_per_w_a_per_um mos $device tt 27 0.25 $finger_width_um $op_point]
        set got [expr {[deck_figure $deck i_d_a] / [deck_width_um $deck]}]
        within $got $want 0.01
    } -result ok

    test device-op-$tag-gm-over-id "$device gm/ID against $deck within 1 %" -body {
        set want [table_figure gm_over_id_per_v mos $device tt 27 0.25 $finger_width_um $op_point]
        set got [expr {[deck_figure $deck gm_s] / [deck_figure $deck i_d_a]}]
        within $got $want 0.01
    } -result ok

    test device-op-$tag-gm-over-gds "$device gm/gds against $deck within 1 %" -body {
        set want [table_figure gm_over_gds mos $device tt 27 0.25 $finger_width_um $op_point]
        set got [expr {[deck_figure $deck gm_s] / [deck_figure $deck gds_s]}]
        within $got $want 0.01
    } -result ok

    # A device's capacitance is W times the per-um figure plus the per-device
    # part, and cdd of an odd finger count has its extra part on top.
    foreach {node current} {gg "gate current" dd "drain current" gd "gate current, drain driven,"} {
        test device-op-$tag-c$node "$device c$node against the $current of $deck at 1 MHz within 1 %" -body {
            set figures [table mos $device tt 27 0.25 $finger_width_um $op_point]
            set want [expr {[deck_width_um $deck] * [dict get $figures c${node}_per_w_f_per_um]
                + [dict get $figures c${node}_per_device_f]}]
            if {$node eq "dd" && [deck_fingers $deck] % 2 == 1} {
                set want [expr {$want + [dict get $figures cdd_odd_extra_f]}]
            }
            within [deck_figure $deck c${node}_f] $want 0.01
        } -result ok
    }
}

# ---- hand physics: weak inversion -------------------------------------------

# V_GS = 0.1 V is far below V_t, so gm/ID is near q/(n kT) with n of 1 to 2.
foreach {device finger_width_um} {sg13_lv_nmos 2 sg13_lv_pmos 4} {
    set tag [string range $device 8 end]
    foreach temp_c {-40 27 125} {
        test device-weak-$tag-[string map {- m} $temp_c]c "$device gm/ID at V_GS = 0.1 V, $temp_c C lies between q/2kT and q/kT" -body {
            set figures [table mos $device tt $temp_c 0.25 $finger_width_um {vgs_v 0.1 vds_v 0.6 vsb_v 0}]
            set gm_over_id [dict get $figures gm_over_id_per_v]
            set limit [q_over_kt $temp_c]
            if {[dict get $figures vt_v] < 0.25} {
                return "V_t = [dict get $figures vt_v] V: 0.1 V is not weak inversion"
            }
            if {$gm_over_id >= $limit || $gm_over_id <= 0.5 * $limit} {
                return [format "gm/ID = %.4g /V, want between %.4g and %.4g" $gm_over_id [expr {0.5 * $limit}] $limit]
            }
            return ok
        } -result ok
    }

    test device-weak-$tag-cold "$device weak-inversion gm/ID is greater at -40 C than at 125 C" -body {
        set figures {}
        foreach temp_c {-40 125} {
            dict set figures ${temp_c}c [table_figure gm_over_id_per_v mos $device tt $temp_c 0.25 \
                $finger_width_um {vgs_v 0.1 vds_v 0.6 vsb_v 0}]
        }
        increasing $figures
    } -result {125c < -40c}
}

# ---- corner order -----------------------------------------------------------

# In cornerMOSlv.lib, mos_sf moves the nmos toward mos_ss (dphibo 1.0993
# between tt 0.9915 and ss 1.2070) and the pmos toward mos_ff (dphibo 1.0700
# between tt 0.9050 and ff 1.2350), so sf reads slow nmos, fast pmos.
set strong_point {vgs_v 1.0 vds_v 0.6 vsb_v 0}
foreach {device finger_width_um skewed} {
    sg13_lv_nmos 2 {sf < tt < fs}
    sg13_lv_pmos 4 {fs < tt < sf}
} {
    set tag [string range $device 8 end]

    test device-corner-$tag-1 "$device I_D at V_GS = 1.0 V: ss < tt < ff" -body {
        set figures {}
        foreach corner {ff tt ss} {
            dict set figures $corner [table_figure id_per_w_a_per_um mos $device $corner 27 0.25 \
                $finger_width_um $strong_point]
        }
        increasing $figures
    } -result {ss < tt < ff}

    test device-corner-$tag-2 "$device I_D at V_GS = 1.0 V: $skewed" -body {
        set figures {}
        foreach corner {fs tt sf} {
            dict set figures $corner [table_figure id_per_w_a_per_um mos $device $corner 27 0.25 \
                $finger_width_um $strong_point]
        }
        increasing $figures
    } -result $skewed
}

# ---- triode table -----------------------------------------------------------

foreach {device finger_width_um deck} {
    sg13_lv_nmos 5 nmos_triode.sp
    sg13_lv_pmos 4 pmos_triode.sp
} {
    set tag [string range $device 8 end]

    test device-triode-$tag-1 "$device R_on W at V_GS = 0.7 V, V_SB = 0.6 V against $deck within 1 %" -body {
        set want [table_figure r_on_w_ohm_um triode $device tt 27 0.5 $finger_width_um {vgs_v 0.7 vsb_v 0.6}]
        set got [expr {[deck_figure $deck r_on_ohm] * [deck_width_um $deck]}]
        within $got $want 0.01
    } -result ok

    test device-triode-$tag-2 "$device R_on halves when V_GS - V_t goes from 0.25 to 0.5 V" -body {
        set r_low [r_on_at_overdrive $device $finger_width_um 0.5 0 0.25]
        set r_high [r_on_at_overdrive $device $finger_width_um 0.5 0 0.5]
        halving_verdict [expr {$r_low / $r_high}]
    } -result ok
}

# ---- rppd table -------------------------------------------------------------

# R of one rppd of the tables, with a missing table an error as in `table`.
proc table_rppd_ohm {res_corner temp_c w_um l_um} {
    if {![file isdirectory $::tables_dir]} {
        return -code error "$::tables_dir: no table folder; run `make tables`"
    }
    if {[catch {::tables::rppd_ohm $::tables_dir $res_corner $temp_c $w_um $l_um 0} r_ohm]} {
        return -code error "$r_ohm; run `make tables` if a table is missing"
    }
    return $r_ohm
}

test device-rppd-1 {rppd R at wcs, -40 C, w 1 um, l 1.665 um against rppd_wcs_m40c.sp within 0.1 %} -body {
    within [deck_figure rppd_wcs_m40c.sp r_ohm] [table_rppd_ohm wcs -40 1.0 1.665] 0.001
} -result ok

test device-rppd-2 {the same R with both ends near V_M (0.55 V) and the body at ground, within 0.1 %} -body {
    within [deck_figure rppd_wcs_m40c.sp r_at_vm_ohm] [table_rppd_ohm wcs -40 1.0 1.665] 0.001
} -result ok

# The grid holds l = 1.665 and 2.5 um, so l = 2 um is read between them.
test device-rppd-3 {rppd R at typ, 27 C, l 2 um, between the grid's lengths, against rppd_typ_27c_l2.sp within 0.1 %} -body {
    within [deck_figure rppd_typ_27c_l2.sp r_ohm] [table_rppd_ohm typ 27 1.0 2.0] 0.001
} -result ok

file delete -force $temp_dir
cleanupTests
