# Q of woosize predict against an independent .ac of the schematic at tt

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root woosize lib response.tcl]
set tables_dir [expr {[info exists ::env(WOOSIZE_TABLES)] ? $::env(WOOSIZE_TABLES) : [file join $root build tables]}]
set netlist [file join $root build netlist tia.spice]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_prediction_[pid]_[clock microseconds]]
file mkdir $scratch
set q_limit_pct 20.0

# The complex responses {f re im ...} of the deck, by setting name.
proc simulated_responses {} {
    global env
    if {![file isfile $::netlist]} {
        error "$::netlist is missing (run make netlist)"
    }
    set dir [file join $::scratch ac]
    file mkdir $dir
    file copy $::netlist [file join $dir tia.spice]
    file copy [file join $::root xschem tb setting_search.ctl] $dir
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $dir \
        [file join $::here cases model schematic_ac_tt.sp]]
    set responses {}
    foreach setting {high low} {
        set path [file join $dir zt_$setting.txt]
        if {![file isfile $path]} {
            error "the deck wrote no $path:\n$output"
        }
        set chan [open $path r]
        set rows [regexp -all -inline {\S+} [read $chan]]
        close $chan
        ::response::check $rows $path
        dict set responses $setting $rows
    }
    return $responses
}

# The model column's Q of `woosize predict` at tt for one setting.
proc predicted_q {target_dbohm} {
    set output [exec [info nameofexecutable] [file join $::root woosize woosize.tcl] predict \
        --corner tt --res typ --vdd 1.2 --temp 27 --setting $target_dbohm --dir $::tables_dir]
    if {![regexp -line {^q\s+\S+\s+(\S+)$} $output -> q] || ![string is double -strict $q]} {
        error "woosize predict printed no model Q:\n$output"
    }
    return $q
}

test prediction-1.0 {Q of woosize predict lies within 20 % of the simulated Q at tt, at both ends of the range} -body {
    set responses [simulated_responses]
    set misses {}
    foreach {setting target_dbohm} {high 62.5 low 53.5} {
        set rows [dict get $responses $setting]
        lassign [::response::w0_q $rows "simulated $setting"] - q_simulated
        set q_predicted [predicted_q $target_dbohm]
        set error_pct [expr {100.0 * abs($q_predicted - $q_simulated) / $q_simulated}]
        if {$error_pct > $q_limit_pct} {
            lappend misses [format "%s gain: Q of woosize predict is more than 20 %% from the simulation (%.3f against %.3f, %.1f %%)" \
                $setting $q_predicted $q_simulated $error_pct]
        }
    }
    join $misses \n
} -result {}

file delete -force $scratch
cleanupTests
