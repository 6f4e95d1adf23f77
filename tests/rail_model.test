# Tests of the core rail's model: VCORE against the rail's own .op, and its sizing

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {spice tables triode response network tia rail size} {
    source [file join $root woosize lib $library.tcl]
}
set tables_dir [expr {[info exists ::env(WOOSIZE_TABLES)] ? $::env(WOOSIZE_TABLES) : [file join $root build tables]}]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_rail_[pid]_[clock microseconds]]
file mkdir $scratch
set sizes [::tia::read_sizes [file join $root design tia.sizes.tcl]]
set targets [::size::read_targets [file join $root design tia.targets.tcl]]
set tolerance_v 0.010

# corner, process, res corner, temperature, VDD
set corners {
    tt          tt typ 27  1.20
    ss_1v08_m40 ss wcs -40 1.08
}

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# VCORE of an ngspice .op of the schematic netlist (the TIA with its rail
# inside) at one corner, V_C at mid-range and IN open.
proc simulated_core_v {name process res temp_c vdd_v} {
    global env
    set netlist [file join $::root build netlist tia.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing; run `make netlist` first"
    }
    if {![regexp -line {^\.subckt tia IN OUT VC VCORE VDD VSS$} [read_text $netlist]]} {
        error "$netlist has no `.subckt tia IN OUT VC VCORE VDD VSS`"
    }
    set dir [file join $::scratch op-$name]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set deck [list "* rail .op with the TIA as its load, $name" \
        ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_typ" \
        ".temp $temp_c" ".include $netlist" "Vdd vdd 0 $vdd_v" "Vvc vc 0 [expr {$vdd_v / 2.0}]" \
        "x1 in out vc vcore vdd 0 tia" \
        .control "set num_threads=1" "set numdgt=8" op "print v(vcore)" .endc .end]
    set chan [open [file join $dir op.sp] w]
    puts $chan [join $deck \n]
    close $chan
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c {cd "$1" && ngspice -b -o ngspice.log op.sp} sh $dir 2>@1} message]} {
        error "ngspice failed in $dir: $message"
    }
    set log [read_text [file join $dir ngspice.log]]
    if {![regexp -line {^v\(vcore\) = (\S+)$} $log -> core_v] || ![string is double -strict $core_v]} {
        error "ngspice in $dir printed no v(vcore)"
    }
    return $core_v
}

proc model_point {process res temp_c vdd_v {sizes ""}} {
    if {$sizes eq ""} {
        set sizes $::sizes
    }
    return [::rail::operating_point $::tables_dir $sizes $process $res $temp_c $vdd_v]
}

# ---- the model against the rail's .op ---------------------------------------------

foreach {name process res temp_c vdd_v} $corners {
    test rail-op-$name "VCORE of the model lies within 10 mV of the rail's .op at $name" -body {
        set simulated [simulated_core_v $name $process $res $temp_c $vdd_v]
        set predicted [dict get [model_point $process $res $temp_c $vdd_v] core_v]
        set error_mv [expr {1e3 * ($predicted - $simulated)}]
        if {abs($error_mv) > 1e3 * $tolerance_v} {
            return [format "VCORE %.4f V predicted, %.4f V simulated, %+.1f mV" $predicted $simulated $error_mv]
        }
        return within
    } -result within
}

# ---- device lookups ----------------------------------------------------------------

# two 5 um fingers, which carry 3.5 nA to 1.53 mA over the table's V_GS
# at tt and V_DS = 0.6 V
set lookup_device {w 10.0 l 1.0 ng 2}

test rail-vgs-below-range "a current below what the table's least V_GS gives is an error" -body {
    ::rail::vgs_for_current $tables_dir sg13_lv_nmos tt 27 $lookup_device 1e-12 0.6
} -returnCodes error -result {rail: sg13_lv_nmos (w 10.0 um, l 1.0 um) cannot carry 1e-12 A inside V_GS 0 to 1.32 V at tt, 27 C}

test rail-vgs-above-range "a current above what the table's greatest V_GS gives is an error" -body {
    ::rail::vgs_for_current $tables_dir sg13_lv_nmos tt 27 $lookup_device 0.01 0.6
} -returnCodes error -result {rail: sg13_lv_nmos (w 10.0 um, l 1.0 um) cannot carry 0.01 A inside V_GS 0 to 1.32 V at tt, 27 C}

# ---- regulation and saturation ---------------------------------------------------

test rail-regulates-tt "at tt the rail regulates, below VDD by more than the drop limit" -body {
    set point [model_point tt typ 27 1.2]
    list [dict get $point regulated] [expr {[dict get $point core_v] < 1.2 - $tolerance_v}]
} -result {1 1}

test rail-saturates-ss "at ss, 1.08 V, -40 C the rail saturates at VDD less I_core R_on" -body {
    set point [model_point ss wcs -40 1.08]
    set drop_v [expr {[dict get $point core_current_a] * [::rail::pass_on_ohm $tables_dir $sizes ss -40 1.08]}]
    list [dict get $point regulated] [expr {abs(1.08 - $drop_v - [dict get $point core_v]) < 1e-5}] \
        [expr {$drop_v > 0 && $drop_v < $tolerance_v}]
} -result {0 1 1}

test rail-saturates-narrow-pass "a pass device of 40 fingers drops more than one of 80" -body {
    set narrow [dict replace $sizes rail_pass {w 400.0 l 0.13 ng 40}]
    set wide [dict replace $sizes rail_pass {w 800.0 l 0.13 ng 80}]
    set narrow_v [::rail::saturated_core_v $tables_dir $narrow ss -40 1.08]
    set wide_v [::rail::saturated_core_v $tables_dir $wide ss -40 1.08]
    expr {$narrow_v < $wide_v}
} -result 1

# ---- sizing of the rail ------------------------------------------------------------

# VCORE at tt with the reference sized for a margin.
proc core_at_tt {margin} {
    set choices [dict get $::targets choices]
    dict set choices rail reference_gm_margin $margin
    set reference [::size::rref_length_um $::tables_dir $choices $::sizes]
    set trial [dict replace $::sizes rail_rref [list w [dict get $choices rail rref_w_um] \
        l [dict get $reference l_um] b 0]]
    return [dict get [model_point tt typ 27 1.2 $trial] core_v]
}

test rail-direction-lower "a lower reference target gives a lower VCORE at tt" -body {
    expr {[core_at_tt 1.0] < [core_at_tt 1.1]}
} -result 1

test rail-direction-higher "a higher reference target gives a higher VCORE at tt" -body {
    expr {[core_at_tt 1.2] > [core_at_tt 1.1]}
} -result 1

test rail-saturates-too-narrow "a 2 um pass device, which would drop over half of VDD at ff, 125 C, is an error" -body {
    ::rail::saturated_core_v $tables_dir [dict replace $sizes rail_pass {w 2.0 l 0.13 ng 1}] ff 125 1.32
} -returnCodes error -result {rail: the pass device of 1 fingers drops more than half of VDD = 1.32 V at ff, 125 C}

test rail-saturates-one-finger "a 10 um pass device settles between VDD / 2 and VDD where VDD - I_core R_on meets VCORE" -body {
    set narrow [dict replace $sizes rail_pass {w 10.0 l 0.13 ng 1}]
    set core_v [::rail::saturated_core_v $tables_dir $narrow ff 125 1.32]
    set drop_v [expr {[::rail::pass_on_ohm $tables_dir $narrow ff 125 1.32] \
        * [::rail::core_current_a $tables_dir $narrow ff 125 $core_v]}]
    list [expr {$core_v > 0.66 && $core_v < 1.32}] [expr {abs(1.32 - $drop_v - $core_v) < 1e-3}]
} -result {1 1}

test rail-least-pass "the least pass fingers hold the drop within its share, one finger fewer does not" -body {
    set choices [dict get $targets choices]
    set fingers [::size::least_pass_fingers $tables_dir $choices $sizes]
    set limit_v [expr {[dict get $choices rail drop_fraction] * [dict get $choices rail drop_limit_mv] / 1e3}]
    set drops {}
    foreach count [list $fingers [expr {$fingers - 1}]] {
        set trial [dict replace $sizes rail_pass [list w [expr {10.0 * $count}] l 0.13 ng $count]]
        lappend drops [expr {1.08 - [::rail::saturated_core_v $tables_dir $trial ss -40 1.08]}]
    }
    list [expr {[lindex $drops 0] <= $limit_v}] [expr {[lindex $drops 1] > $limit_v}]
} -result {1 1}

test rail-reference-out-of-range "a reference current that needs more than the longest resistor fails with an errorcode of its own" -body {
    catch {::rail::reference_ohm_for_current $tables_dir $sizes ss -40 1.08 20e-6 100.0} message options
    list [dict get $options -errorcode] $message
} -result {{RAIL REFERENCE_OHM_OUT_OF_RANGE} {rail: 2e-05 A needs more than 100.0 Ohm in the reference at ss, -40 C}}

test rail-reference-past-tables "a reference loop whose V_SB leaves the tables fails without that errorcode" -body {
    catch {::rail::reference_ohm_for_current $tables_dir $sizes ss -40 1.08 20e-6 1e5} message options
    list [dict get $options -errorcode] $message
} -match glob -result {NONE {*.mos.csv: vsb_v = 2.0 is outside the table's 0 to 0.9 (no extrapolation)}}

test rail-bad-sizes "sizes without a rail entry fail and name it" -body {
    ::rail::operating_point $tables_dir [dict remove $sizes rail_pass] tt typ 27 1.2
} -returnCodes error -result {sizes: no entry rail_pass}

test rail-bad-rppd "a reference resistor of a width that the tables lack fails" -body {
    ::rail::operating_point $tables_dir [dict replace $sizes rail_rref {w 5.0 l 10.0 b 0}] tt typ 27 1.2
} -returnCodes error -match glob -result {*rppd_typ_27c.rppd.csv: w_um = 5.0 is not a width of the table (1)}

file delete -force $scratch
cleanupTests
