# Tests of the operating point of woosize/lib/tia.tcl on the device tables

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {tables tia} {
    source [file join $root woosize lib $library.tcl]
}
set tables_dir [expr {[info exists ::env(WOOSIZE_TABLES)] ? $::env(WOOSIZE_TABLES) : [file join $root build tables]}]
set case_tables [file join $here cases tables]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_tia_[pid]_[clock microseconds]]
file mkdir $scratch

# The `name = value` lines of a deck of tests/cases/tia, run in its own folder.
proc deck_figures {name} {
    global env
    set dir [file join $::scratch [file rootname $name]]
    file mkdir $dir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $dir [file join $::here cases tia $name]]
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    if {![dict exists $figures v_m_v] || ![dict exists $figures i_d_a]} {
        error "$name printed no v_m_v or i_d_a:\n$output"
    }
    return $figures
}

proc require_tables {} {
    if {![file isfile [file join $::tables_dir index.txt]]} {
        error "$::tables_dir holds no tables; run make tables"
    }
}

# ---- self-biased inverter against a second simulation ------------------------
# Three fingers a device, where the tables have two: a slip in the per-width
# scaling of the current shows.

set inverter {n_width_um 6 p_width_um 12 n_finger_width_um 2 p_finger_width_um 4}
foreach {corner temp_c vdd_v deck} {
    tt 27 1.2 self_bias_tt_27c.sp
    ss -40 1.08 self_bias_ss_m40c.sp
} {
    test self-bias-$corner "V_M and current of a self-biased inverter at $corner, $temp_c C against $deck" -body {
        require_tables
        set bias [::tia::self_bias $tables_dir $corner $temp_c $vdd_v 0.25 $inverter]
        set deck [deck_figures $deck]
        set v_error_mv [expr {1000 * abs([dict get $bias v_m_v] - [dict get $deck v_m_v])}]
        set i_error [expr {abs([dict get $bias i_d_a] / [dict get $deck i_d_a] - 1)}]
        list [expr {$v_error_mv <= 1.0 ? "ok" : "V_M off by $v_error_mv mV"}] \
            [expr {$i_error <= 0.01 ? "ok" : "current off by [expr {100 * $i_error}] %"}]
    } -result {ok ok}
}

test self-bias-sense {a wider pmos pulls V_M up} -body {
    require_tables
    set even [::tia::self_bias $tables_dir tt 27 1.2 0.25 $inverter]
    set wide [::tia::self_bias $tables_dir tt 27 1.2 0.25 [dict replace $inverter p_width_um 24]]
    expr {[dict get $wide v_m_v] > [dict get $even v_m_v] + 0.01}
} -result 1

test self-bias-missing {an inverter without its pmos width fails} -body {
    ::tia::self_bias $tables_dir tt 27 1.2 0.25 {n_width_um 6 n_finger_width_um 2 p_finger_width_um 4}
} -returnCodes error -result {self_bias: the inverter gives no p_width_um}

# ---- V_GS for a triode resistance, on the hand-written case tables ----------
# The case table at L = 0.25 um, V_SB = 0.3 V: R_on W = 10000, 2600 and 1200
# Ohm um at V_GS = 0.4, 0.8 and 1.2 V.

test r-on-1 {V_GS of a grid point's R_on is that grid point} -body {
    format %.6f [::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 2600]
} -result 0.800000

test r-on-2 {V_GS of the mean of two grid points is their midpoint, the table being linear between} -body {
    format %.6f [::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 [expr {(2600 + 1200) / 2.0}]]
} -result 1.000000

test r-on-3 {a higher R_on needs a lower V_GS, in either order} -body {
    set high [::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 5000]
    set low [::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 2000]
    set again_high [::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 5000]
    list [expr {$high < $low}] [expr {$again_high == $high}]
} -result {1 1}

test r-on-4 {an R_on just past either end of the table fails} -body {
    list [catch {::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 10001} high] \
        [string match "*outside the table's 1200 to 10000 Ohm um*" $high] \
        [catch {::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 1199} low] \
        [string match "*outside the table's 1200 to 10000 Ohm um*" $low] \
        [catch {::tia::vgs_for_r_on $case_tables sg13_lv_nmos tt 27 0.25 2 0.3 10000}]
} -result {1 1 1 1 0}

test r-on-5 {a full table: the V_GS found gives the R_on asked for} -body {
    require_tables
    set vgs [::tia::vgs_for_r_on $tables_dir sg13_lv_nmos tt 27 0.5 5 0.544 46500]
    set r [dict get [::tables::query $tables_dir triode sg13_lv_nmos tt 27 0.5 5 [list vgs_v $vgs vsb_v 0.544]] r_on_w_ohm_um]
    expr {abs($r / 46500.0 - 1) < 1e-6}
} -result 1

file delete -force $scratch
cleanupTests
