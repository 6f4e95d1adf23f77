# Tests of tools/plots_benches.sh on synthetic vector folders
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plots]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-plots-benches-[pid]-[clock clicks]]
file mkdir $scratch

proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A signoff spec folder with values.csv and the ac and prbs vectors at the
# given corners; each ac setting is the case's response less one dB a step.
proc spec_folder {values ac_corners prbs_corners} {
    global scratch cases
    set dir [file join $scratch spec-[clock clicks]]
    file mkdir $dir
    write_file [file join $dir values.csv] $values
    set response [read_file [file join $cases ac_cl.txt]]
    foreach corner $ac_corners {
        file mkdir [file join $dir ac $corner]
        for {set s 0} {$s < 10} {incr s} {
            set lines {}
            foreach line [split [string trim $response] \n] {
                lassign $line f_hz z_ohm
                lappend lines [format " %.10e  %.10e " $f_hz [expr {$z_ohm * pow(10, -$s / 20.0)}]]
            }
            write_file [file join $dir ac $corner ac_s${s}_cl.txt] "[join $lines \n]\n"
        }
    }
    foreach corner $prbs_corners {
        file mkdir [file join $dir prbs $corner]
        foreach s {0 9} {
            file copy [file join $cases eye.txt] [file join $dir prbs $corner eye_s$s.txt]
        }
    }
    return $dir
}

# Runs the script; returns {exit_code output}.
proc plot {spec out args} {
    global root
    set code 0
    if {[catch {exec sh [file join $root tools plots_benches.sh] $spec $out {*}$args 2>@1} output opts]} {
        set status [dict get $opts -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 99}]
    }
    return [list $code $output]
}

proc is_png {path} {
    if {![file exists $path] || [file size $path] < 1000} {
        return 0
    }
    set f [open $path rb]
    set magic [read $f 8]
    close $f
    return [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
}

proc record_field {path key} {
    foreach line [split [read_file $path] \n] {
        if {[regexp "^$key = (.*)\$" $line -> value]} {
            return $value
        }
    }
    return ""
}

set good_values [read_file [file join $cases values.csv]]
set run "signoff run of a test case"
proc bw_values {args} {
    set text "row,where,value,unit,netlist\n"
    foreach {corner ghz} $args {
        append text "bw_every_setting,$corner,$ghz,GHz,layout\n"
    }
    return $text
}

# good cases
test plots-benches-1 {a good case gives the Bode and eye PNGs and their records, at tt and the corner of least bandwidth} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40 ff_1v32_m40} {tt ss_1v08_m40}]
    set out [file join $spec out]
    lassign [plot $spec $out $run ac prbs] code output
    list $code [is_png $out/bode.png] [is_png $out/eye.png] \
        [record_field $out/bode.txt corners] [record_field $out/eye.txt run] [record_field $out/bode.txt bench]
} -result {0 1 1 {tt ss_1v08_m40} {signoff run of a test case} ac}

test plots-benches-2 {the ac bench alone gives the Bode plot and no eye} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    set out [file join $spec out]
    lassign [plot $spec $out $run ac] code output
    list $code [is_png $out/bode.png] [file exists $out/eye.png]
} -result {0 1 0}

# corner of least bandwidth
test plots-benches-3 {the least bandwidth is taken when it comes first} -body {
    set spec [spec_folder [bw_values tt 0.85 ss_1v08_m40 0.70 ff_1v32_m40 0.75] {tt ss_1v08_m40 ff_1v32_m40} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [record_field $spec/out/bode.txt least_bandwidth]
} -result {0 ss_1v08_m40}

test plots-benches-4 {the least bandwidth is taken when it comes last} -body {
    set spec [spec_folder [bw_values tt 0.85 ss_1v08_m40 0.75 ff_1v32_m40 0.70] {tt ss_1v08_m40 ff_1v32_m40} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [record_field $spec/out/bode.txt least_bandwidth]
} -result {0 ff_1v32_m40}

test plots-benches-5 {at tt as the corner of least bandwidth the plot has the one panel} -body {
    set spec [spec_folder [bw_values ss_1v08_m40 0.75 tt 0.70] {tt ss_1v08_m40} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [record_field $spec/out/bode.txt corners]
} -result {0 tt}

test plots-benches-6 {a Monte Carlo sample and other rows are no corner of least bandwidth} -body {
    set values "[bw_values tt 0.85 ss_1v08_m40 0.75]bw_every_setting,tt sample 1,0.5,GHz,layout\nbw_ratio,tt,0.1,,layout\n"
    set spec [spec_folder $values {tt ss_1v08_m40} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [record_field $spec/out/bode.txt least_bandwidth]
} -result {0 ss_1v08_m40}

# missing and garbled inputs
test plots-benches-7 {a missing spec folder fails} -body {
    lassign [plot [file join $scratch none] [file join $scratch out] $run ac] code output
    list $code [string match "*vector folder*none is missing*" $output]
} -result {1 1}

test plots-benches-8 {a missing ac folder of the corner of least bandwidth fails} -body {
    set spec [spec_folder $good_values {tt} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*vector folder */ac/ss_1v08_m40 is missing*" $output] [file exists $spec/out]
} -result {1 1 0}

test plots-benches-9 {a missing vector file fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    file delete $spec/ac/tt/ac_s5_cl.txt
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*ac/tt/ac_s5_cl.txt is missing or empty*" $output]
} -result {1 1}

test plots-benches-10 {a vector file of three columns fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    write_file $spec/ac/ss_1v08_m40/ac_s0_cl.txt " 1e6 1333 0\n 1e7 1333 0\n"
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*ac_s0_cl.txt: line 1 is not \"frequency |Z_T|\"*" $output]
} -result {1 1}

test plots-benches-11 {a vector file with a word for a number fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    write_file $spec/ac/tt/ac_s9_cl.txt " 1e6 1333\n 1e7 nan\n"
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*ac_s9_cl.txt: line 2 is not*" $output]
} -result {1 1}

test plots-benches-12 {a vector file with one point in the plot's range fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    write_file $spec/ac/tt/ac_s3_cl.txt " 1e5 1333\n 1e6 1333\n 5e10 1\n"
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*ac_s3_cl.txt: 1 points from 1 MHz to 20 GHz*" $output]
} -result {1 1}

test plots-benches-13 {a trace file with comments only fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {tt ss_1v08_m40}]
    write_file $spec/prbs/tt/eye_s9.txt "# eye of the low-gain setting\n# t_ps v_out_v\n"
    lassign [plot $spec $spec/out $run ac prbs] code output
    list $code [string match "*eye_s9.txt: no trace of two or more points*" $output]
} -result {1 1}

test plots-benches-14 {an empty trace file fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {tt ss_1v08_m40}]
    write_file $spec/prbs/ss_1v08_m40/eye_s0.txt ""
    lassign [plot $spec $spec/out $run ac prbs] code output
    list $code [string match "*prbs/ss_1v08_m40/eye_s0.txt is missing or empty*" $output]
} -result {1 1}

test plots-benches-15 {a trace past the two unit intervals fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {tt ss_1v08_m40}]
    write_file $spec/prbs/tt/eye_s0.txt "0 0.55\n1600 0.55\n\n0 0.55\n1601 0.65\n"
    lassign [plot $spec $spec/out $run ac prbs] code output
    list $code [string match "*eye_s0.txt: line 5: t = 1601 ps is outside 0 to 1600 ps*" $output]
} -result {1 1}

test plots-benches-16 {the eye asked for without prbs vectors fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    lassign [plot $spec $spec/out $run ac prbs] code output
    list $code [string match "*vector folder */prbs/tt is missing*" $output] [file exists $spec/out/bode.png]
} -result {1 1 0}

test plots-benches-17 {a missing values.csv fails} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    file delete $spec/values.csv
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*values.csv is missing or empty*" $output]
} -result {1 1}

test plots-benches-18 {a garbled bandwidth in values.csv fails} -body {
    set spec [spec_folder [bw_values tt 0.85 ss_1v08_m40 n/a] {tt ss_1v08_m40} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*values.csv: line 3 gives bw_every_setting at ss_1v08_m40 as \"n/a\"*" $output]
} -result {1 1}

test plots-benches-19 {values.csv without a bandwidth row at a corner fails} -body {
    set spec [spec_folder "row,where,value,unit,netlist\nbw_ratio,tt,1.1,,layout\n" {tt} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*has no row of the figure ac.bw_min_ghz (bw_every_setting) at a corner*" $output]
} -result {1 1}

test plots-benches-20 {values.csv without its header fails} -body {
    set spec [spec_folder "bw_every_setting,tt,0.85,GHz,layout\n" {tt} {}]
    lassign [plot $spec $spec/out $run ac] code output
    list $code [string match "*values.csv: no header row,where,value*" $output]
} -result {1 1}

test plots-benches-21 {a failed run leaves the plots of the last run} -body {
    set spec [spec_folder $good_values {tt ss_1v08_m40} {}]
    file mkdir $spec/out
    write_file $spec/out/bode.png "last run"
    file delete $spec/ac/ss_1v08_m40/ac_s0_cl.txt
    lassign [plot $spec $spec/out $run ac] code output
    list $code [read_file $spec/out/bode.png] [glob -nocomplain -directory $spec .plots_benches.*]
} -result {1 {last run} {}}

# arguments
test plots-benches-22 {no bench named fails} -body {
    lindex [plot [file join $scratch none] [file join $scratch out] $run] 0
} -result 2

test plots-benches-23 {a bench without a plot fails} -body {
    lassign [plot [file join $scratch none] [file join $scratch out] $run ac noise] code output
    list $code [string match "*no plot of a bench noise*" $output]
} -result {2 1}

test plots-benches-24 {an empty run name fails} -body {
    lindex [plot [file join $scratch none] [file join $scratch out] "" ac] 0
} -result 2

file delete -force $scratch
cleanupTests
