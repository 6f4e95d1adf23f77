# mc.test: the arguments, the sample rows and the summary of make mc, and
# two runs of make mc on the schematic

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases_dir [file join $here cases mc]
set limits [file join $root signoff tia.limits.toml]
set tclsh [info nameofexecutable]

set temp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set temp_dir [file join $temp_base woosize_mc_[pid]_[clock microseconds]]
file mkdir $temp_dir
exec $tclsh [file join $cases_dir make_sims.tcl] $temp_dir

# Runs a command; returns {exit_code stdout stderr}.
proc run {args} {
    set out_file [file join $::temp_dir run.out]
    set err_file [file join $::temp_dir run.err]
    set code 0
    if {[catch {exec {*}$args > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error "[lindex $args 0] did not run: $message"
        }
        set code [lindex $error_code 2]
    }
    set texts {}
    foreach path [list $out_file $err_file] {
        set chan [open $path r]
        lappend texts [read $chan]
        close $chan
    }
    return [list $code {*}$texts]
}

proc summary {case} {
    run $::tclsh [file join $::root tools mc_summary.tcl] $::limits [file join $::cases_dir $case]
}

# The summary's figures as a dict; a failed run is an error.
proc figures {case} {
    lassign [summary $case] code stdout stderr
    if {$code != 0} {
        return -code error "mc_summary.tcl $case exited $code: $stderr"
    }
    set figures [dict create]
    foreach line [split [string trimright $stdout \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            return -code error "unparsed output line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc pick {figures args} {
    lmap name $args { dict get $figures $name }
}

proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc collect {case count} {
    set out [file join $::temp_dir $case.csv]
    file delete $out
    lassign [run $::tclsh [file join $::root tools mc_samples.tcl] [file join $::temp_dir $case] tt $count $out] code stdout stderr
    list $code [file exists $out] $stderr
}

proc args_check {n seed corner view} {
    lassign [run $::tclsh [file join $::root tools mc_args.tcl] $::limits $n $seed $corner $view] code stdout stderr
    list $code [string trim $stderr]
}

# make mc in the project's root with its results in MC_DIR
proc make_mc {mc_dir args} {
    run make -s -C $::root mc MC_DIR=$mc_dir {*}$args
}

# ---- summary -----------------------------------------------------------

test mc-summary-over-limit {a value just past each limit counts, the limit itself does not} -body {
    pick [figures over_limits.csv] bw_ratio_over_limit peaking_max_db_over_limit bw_ratio_limit peaking_max_db_limit
} -result {1 1 1.25 2}

test mc-summary-worst-second {the greatest value is found in the second row} -body {
    pick [figures worst_second.csv] bw_ratio_worst bw_ratio_worst_sample peaking_max_db_worst peaking_max_db_worst_sample
} -result {1.2 2 1.5 1}

test mc-summary-worst-first {the greatest value is found in the first row} -body {
    pick [figures worst_first.csv] bw_ratio_worst bw_ratio_worst_sample peaking_max_db_worst peaking_max_db_worst_sample
} -result {1.2 1 1.5 2}

test mc-summary-worst-past-limit {the worst of the samples just past the limits} -body {
    pick [figures over_limits.csv] bw_ratio_worst bw_ratio_worst_sample peaking_max_db_worst peaking_max_db_worst_sample
} -result {1.2501 1 2.0001 2}

# 1.0, 1.1, 1.2: the sample standard deviation is 0.1, the population one 0.0816
test mc-summary-mean-sigma {mean and the sample standard deviation (n - 1)} -body {
    pick [figures known_stats.csv] samples bw_ratio_mean bw_ratio_sigma peaking_max_db_mean peaking_max_db_sigma
} -result {3 1.1 0.1 1 1}

test mc-summary-missing-file {a missing samples file fails} -body {
    lassign [summary no_such_file.csv] code stdout stderr
    list $code $stdout [string match "*missing samples file*" $stderr]
} -result {1 {} 1}

test mc-summary-garbled-row {a row with a field too few fails} -body {
    lassign [summary garbled_row.csv] code stdout stderr
    list $code $stdout [string match "*line 3: 5 fields, not 6*" $stderr]
} -result {1 {} 1}

test mc-summary-garbled-number {a figure that is not a number fails} -body {
    lassign [summary garbled_number.csv] code stdout stderr
    list $code $stdout [string match "*bw_ratio of sample 2 is not a number: '1.2x'*" $stderr]
} -result {1 {} 1}

test mc-summary-missing-figure {a sample without its peaking fails} -body {
    lassign [summary missing_figure.csv] code stdout stderr
    list $code $stdout [string match "*sample 2 has no peaking_max_db*" $stderr]
} -result {1 {} 1}

test mc-summary-one-sample {one sample has no sigma and fails} -body {
    lassign [summary one_sample.csv] code stdout stderr
    list $code $stdout [string match "*1 sample rows*" $stderr]
} -result {1 {} 1}

test mc-summary-missing-limits {a missing limits file fails} -body {
    lassign [run $::tclsh [file join $root tools mc_summary.tcl] [file join $temp_dir nokit.limits.toml] \
        [file join $cases_dir known_stats.csv]] code stdout stderr
    list $code $stdout [string match "*missing limits file*" $stderr]
} -result {1 {} 1}

# ---- sample rows ---------------------------------------------------------

test mc-samples-rows {one row a sample in the order of the sample numbers, the nominal run left out} -body {
    lassign [collect sim_good 2] code exists stderr
    list $code $exists [read_file [file join $temp_dir sim_good.csv]]
} -result [list 0 1 "sample,tz_high_dbohm,tz_low_dbohm,bw_min_ghz,bw_ratio,peaking_max_db
2,62.5055,53.4934,0.854108,1.10949,0.934822
10,62.5072,53.4972,0.855748,1.12807,0.970444
"]

test mc-samples-count {fewer sample runs than asked fails and writes nothing} -body {
    lassign [collect sim_good 3] code exists stderr
    list $code $exists [string match "*2 sample runs at tt, not 3*" $stderr]
} -result {1 0 1}

test mc-samples-missing-log {a sample without its post.log fails and writes nothing} -body {
    lassign [collect sim_no_log 2] code exists stderr
    list $code $exists [string match "*tt_sample_2/post.log: missing post.log*" $stderr]
} -result {1 0 1}

test mc-samples-garbled-line {a line that is not 'name = value' fails} -body {
    lassign [collect sim_garbled 2] code exists stderr
    list $code $exists [string match "*line 3: not a 'name = value' line*" $stderr]
} -result {1 0 1}

test mc-samples-missing-figure {a sample whose peaking is missing fails} -body {
    lassign [collect sim_no_figure 2] code exists stderr
    list $code $exists [string match "*tt_sample_2/post.log: no peaking_max_db*" $stderr]
} -result {1 0 1}

test mc-samples-nan {a figure printed as nan fails} -body {
    lassign [collect sim_nan 2] code exists stderr
    list $code $exists [string match "*peaking_max_db is not a number: 'nan'*" $stderr]
} -result {1 0 1}

test mc-samples-twice {a figure printed twice fails} -body {
    lassign [collect sim_twice 2] code exists stderr
    list $code $exists [string match "*bw_ratio is printed twice*" $stderr]
} -result {1 0 1}

test mc-samples-missing-folder {a folder without ac runs fails} -body {
    lassign [collect no_such_sim 2] code exists stderr
    list $code $exists [string match "*signoff sim left no ac runs*" $stderr]
} -result {1 0 1}

# ---- arguments -----------------------------------------------------------

test mc-args-good {the defaults and the two extreme corners of design review U3 pass} -body {
    list [args_check 200 0 tt layout] [args_check 2 99999 ss_1v08_m40 schematic] [args_check 10000 7 ff_1v32_m40 layout]
} -result {{0 {}} {0 {}} {0 {}}}

test mc-args-n {a garbled, too small or too large N fails} -body {
    lmap n {abc 2x "" 1 0 -5 02 10001 1e3} { lindex [args_check $n 0 tt layout] 0 }
} -result {1 1 1 1 1 1 1 1 1}

test mc-args-seed {a garbled or negative SEED fails} -body {
    lmap seed {x -1 1.5 "" 007 100000} { lindex [args_check 2 $seed tt layout] 0 }
} -result {1 1 1 1 1 1}

test mc-args-corner {a corner that the limits do not name fails, naming those they do} -body {
    args_check 2 0 nokit layout
} -match glob -result {1 {make mc: CORNER must be one of tt, ss_1v08_m40, ss_1v08_125, ff_1v32_m40, ff_1v32_125, sf_1v20_27, fs_1v20_27 (*tia.limits.toml), not 'nokit'}}

test mc-args-view {a view other than layout or schematic fails} -body {
    lindex [args_check 2 0 tt gds] 0
} -result 1

# ---- make mc -------------------------------------------------------------

test mc-make-garbled {make mc with a garbled N or SEED fails before it runs and writes nothing} -body {
    set mc_dir [file join $temp_dir make_garbled]
    file mkdir [file join $mc_dir tt]
    set chan [open [file join $mc_dir tt summary.txt] w]
    puts $chan "an earlier run"
    close $chan
    set results {}
    foreach setting {N=abc N=1 SEED=-1 SEED=1.5 CORNER=nokit} {
        lassign [make_mc $mc_dir $setting] code stdout stderr
        lappend results [expr {$code != 0}] [regexp {make mc: (N|SEED|CORNER) must be} $stderr]
    }
    lappend results [glob -directory $mc_dir -tails *] [read_file [file join $mc_dir tt summary.txt]]
} -result {1 1 1 1 1 1 1 1 1 1 tt {an earlier run
}}

test mc-make-repeat {make mc twice with the same seed gives identical files, another seed other samples} -body {
    set mc_dir [file join $temp_dir make_repeat]
    set texts {}
    foreach seed {3 3 4} {
        lassign [make_mc $mc_dir N=2 SEED=$seed VIEW=schematic] code stdout stderr
        if {$code != 0} {
            return -code error "make mc SEED=$seed exited $code: $stderr"
        }
        set folder [file join $mc_dir tt_schematic]
        lappend texts [list [read_file [file join $folder samples.csv]] [read_file [file join $folder summary.txt]]]
    }
    lassign $texts first second other
    set samples [lmap line [lrange [split [lindex $first 0] \n] 1 end-1] { lindex [split $line ,] 0 }]
    list [expr {$first eq $second}] [expr {[lindex $first 0] ne [lindex $other 0]}] $samples \
        [string match "ac bench at tt on the schematic, seed 3, 2 mismatch samples\nsamples = 2\n*" [lindex $first 1]]
} -result {1 1 {30001 30002} 1}

file delete -force $temp_dir
cleanupTests
