# tools/bench_runs.sh on run folders with set times, and doc/runs/compare_values.tcl on small values.csv files.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-bench-[pid]-[clock clicks]]
file mkdir $scratch

# A run folder under dir: its deck written at start_s and its log at end_s.
proc run_folder {dir rel start_s end_s {log 1}} {
    set run [file join $dir $rel]
    file mkdir $run
    foreach {name t} [list run.sp $start_s run.log $end_s] {
        if {$name eq "run.log" && !$log} {
            continue
        }
        close [open [file join $run $name] w]
        file mtime [file join $run $name] $t
    }
}

# Runs a command; returns {exit_code output}.
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set status [dict get $opts -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 99}]
    }
    return [list $code $out]
}

proc bench_runs {dir} {
    run sh [file join $::root tools bench_runs.sh] $dir
}

# The line of a kind and bench in bench_runs' table, as a list.
proc table_line {out kind bench} {
    foreach line [split $out \n] {
        if {[lindex $line 0] eq $kind && [lindex $line 1] eq $bench} {
            return [regsub -all { +} [string trim $line] { }]
        }
    }
    return ""
}

set t0 1798000000

test bench-runs-1 {two ac runs of 90 s and 30 s: 2.0 minutes, the longest 90 s} -body {
    set dir [file join $scratch one]
    run_folder $dir tia/spec/ac/tt $t0 [expr {$t0 + 90}]
    run_folder $dir tia/spec/ac/ss_1v08_m40 $t0 [expr {$t0 + 30}]
    lassign [bench_runs $dir] code out
    list $code [table_line $out signoff ac]
} -result {0 {signoff ac 2 2.0 90}}

test bench-runs-2 {the same runs in the other order of corners: the longest is still 90 s} -body {
    set dir [file join $scratch two]
    run_folder $dir tia/spec/ac/tt $t0 [expr {$t0 + 30}]
    run_folder $dir tia/spec/ac/ss_1v08_m40 $t0 [expr {$t0 + 90}]
    lassign [bench_runs $dir] code out
    list $code [table_line $out signoff ac]
} -result {0 {signoff ac 2 2.0 90}}

test bench-runs-3 {signoff, tt report and fault runs are summed apart} -body {
    set dir [file join $scratch three]
    run_folder $dir tia/spec/startup/tt $t0 [expr {$t0 + 60}]
    run_folder $dir tia.sim.ac+startup/spec/startup/tt $t0 [expr {$t0 + 120}]
    run_folder $dir tia/faults/no_startup/run/spec/startup/tt $t0 [expr {$t0 + 180}]
    lassign [bench_runs $dir] code out
    list $code [table_line $out signoff startup] [table_line $out report startup] [table_line $out faults startup]
} -result {0 {signoff startup 1 1.0 60} {report startup 1 2.0 120} {faults startup 1 3.0 180}}

test bench-runs-4 {a run without its log fails and names it} -body {
    set dir [file join $scratch four]
    run_folder $dir tia/spec/ac/tt $t0 [expr {$t0 + 90}]
    run_folder $dir tia/spec/noise/tt $t0 0 0
    lassign [bench_runs $dir] code out
    list $code [string match "*missing tia/spec/noise/tt*" $out] [string match "*no run.log*" $out]
} -result {1 1 1}

test bench-runs-5 {a folder without run folders fails} -body {
    set dir [file join $scratch five]
    file mkdir $dir
    lassign [bench_runs $dir] code out
    list $code [string match "*no run folder*" $out]
} -result {1 1}

test bench-runs-6 {a missing folder fails} -body {
    lassign [bench_runs [file join $scratch none]] code out
    list $code [string match "*no folder*" $out]
} -result {1 1}

# ---- doc/runs/compare_values.tcl -------------------------------------------------

proc write_csv {name lines} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts $f [join [list row,where,value,unit,netlist {*}$lines] \n]
    close $f
    return $path
}

proc compare {before after args} {
    run [info nameofexecutable] [file join $::root doc runs compare_values.tcl] $before $after {*}$args
}

# The fields of the line of row and where, less the unit.
proc compare_line {out row where} {
    foreach line [split $out \n] {
        if {[string match "$row *" $line] && [string first " $where " $line] > 0} {
            return [lrange [regsub -all { +} [string trim $line] { }] end-4 end-1]
        }
    }
    return ""
}

test compare-1 {a bandwidth 1 % lower, a sample corner of three words, and a row measured after only} -body {
    set before [write_csv b1.csv {bw_every_setting,tt,0.8,GHz,layout {peaking_mc,tt sample 4,1.5,dB,layout}}]
    set after [write_csv a1.csv {bw_every_setting,tt,0.792,GHz,layout {peaking_mc,tt sample 4,1.4,dB,layout} rail_startup_held,tt,0.15,us,layout}]
    lassign [compare $before $after] code out
    list $code [compare_line $out bw_every_setting tt] [compare_line $out peaking_mc "tt sample 4"] [compare_line $out rail_startup_held tt]
} -result {0 {0.8 0.792 -0.008 -1.000} {1.5 1.4 -0.1 -6.667} {- 0.15 - -}}

test compare-2 {the runs swapped: the signs turn} -body {
    set before [write_csv b2.csv {bw_every_setting,tt,0.792,GHz,layout}]
    set after [write_csv a2.csv {bw_every_setting,tt,0.8,GHz,layout}]
    lassign [compare $before $after] code out
    list $code [compare_line $out bw_every_setting tt]
} -result {0 {0.792 0.8 0.008 1.010}}

test compare-3 {a value that is not a number fails with its line} -body {
    set before [write_csv b3.csv {bw_every_setting,tt,0.8x,GHz,layout}]
    set after [write_csv a3.csv {bw_every_setting,tt,0.8,GHz,layout}]
    lassign [compare $before $after] code out
    list $code [string match "*b3.csv:2: expected row,where,value,unit,netlist with a number*" $out]
} -result {1 1}

test compare-4 {a file that is not a values.csv fails} -body {
    set path [file join $scratch not.csv]
    set f [open $path w]
    puts $f "corner,value"
    close $f
    lassign [compare $path $path] code out
    list $code [string match "*not a signoff values.csv*" $out]
} -result {1 1}

test compare-5 {a missing file fails} -body {
    lassign [compare [file join $scratch none.csv] [file join $scratch none.csv]] code out
    list $code [string match "*no file*" $out]
} -result {1 1}

file delete -force $scratch
cleanupTests
