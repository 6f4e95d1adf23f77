# Tests of tools/datasheet.sh: it copies a signoff run's specification
# table under fixed conditions and links the plots under doc/, and fails,
# writing nothing, on a missing, garbled or empty table or plot record. Runs in a scratch folder that holds the table
# where a signoff run leaves it (build/signoff/tia/spec/table.md).
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-datasheet-[pid]-[clock clicks]]
file mkdir $scratch

# the plot and its record under doc/
set good_plots [dict create doc/bode.png "\x89PNG\r\n\x1a\n of a test case" doc/bode.txt \
    "# record of a test case\nplot = bode.png\nbench = ac\nrun = signoff run of a test case\ncorners = tt ss_1v08_m40\nleast_bandwidth = ss_1v08_m40\n" \
    doc/eye.png "\x89PNG\r\n\x1a\n of a test case" doc/eye.txt \
    "# record of a test case\nplot = eye.png\nbench = prbs\nrun = signoff sim of a test case\ncorners = tt ss_1v08_m40\nleast_bandwidth = ss_1v08_m40\n"]

# Runs the script in a new folder whose table holds `text` (no table when
# text is the word none) and that holds the files of `plots` (path, text);
# returns {exit_code output}.
proc datasheet_with {plots text args} {
    global root scratch
    set dir [file join $scratch run-[clock clicks]]
    file mkdir [file join $dir build signoff tia spec] [file join $dir doc]
    if {$text ne "none"} {
        set f [open [file join $dir build signoff tia spec table.md] w]
        puts -nonewline $f $text
        close $f
    }
    dict for {path content} $plots {
        set f [open [file join $dir $path] wb]
        puts -nonewline $f $content
        close $f
    }
    set code 0
    set here [pwd]
    cd $dir
    if {[catch {exec sh [file join $root tools datasheet.sh] {*}$args 2>@1} out opts]} {
        set status [dict get $opts -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 99}]
    }
    cd $here
    return [list $code $out]
}

proc datasheet {text args} {
    datasheet_with $::good_plots $text {*}$args
}

set good [read [open [file join $root tests cases datasheet table.md]]]

test datasheet-1 {a table gives the datasheet, naming the run and the load on OUT} -body {
    lassign [datasheet $good "signoff run of 2026-12-22"] code out
    list $code [string match "*from the specification table of the signoff run of 2026-12-22*" $out] \
        [string match "*100 fF to ground*" $out] [string match "*| least -3 dB bandwidth*| missed |*" $out]
} -result {0 1 1 1}

test datasheet-2 {a missing table fails} -body {
    lassign [datasheet none "run"] code out
    list $code [string match "*missing or empty*" $out]
} -result {1 1}

test datasheet-3 {a garbled table (no header row) fails} -body {
    lassign [datasheet "Row;Limit;Worst\nbw;0.8;0.61\n" "run"] code out
    list $code [string match "*no header row*" $out]
} -result {1 1}

test datasheet-4 {a table with a header and no row fails} -body {
    set head [join [lrange [split $good \n] 0 1] \n]
    lassign [datasheet "$head\n" "run"] code out
    list $code [string match "*holds no row*" $out]
} -result {1 1}

test datasheet-5 {no run named fails} -body {
    lindex [datasheet $good] 0
} -result 2

test datasheet-6 {the datasheet links the Bode plot and names its generator, run and corners} -body {
    lassign [datasheet $good "run"] code out
    list $code [string match "*## Plots*!\\\[*\\\](bode.png)*" $out] \
        [string match "*at tt and at ss_1v08_m40, the corner of least bandwidth in that run.*" $out] \
        [string match "*Drawn by tools/plots_benches.sh (make plots) from the ac vectors of the\nsignoff run of a test case, at tt*" $out]
} -result {0 1 1 1}

test datasheet-7 {a missing plot fails} -body {
    lassign [datasheet_with [dict remove $good_plots doc/bode.png] $good "run"] code out
    list $code [string match "*doc/bode.png is missing or empty*" $out]
} -result {1 1}

test datasheet-8 {a plot without its record fails} -body {
    lassign [datasheet_with [dict remove $good_plots doc/bode.txt] $good "run"] code out
    list $code [string match "*doc/bode.txt, the record of doc/bode.png, is missing or empty*" $out]
} -result {1 1}

test datasheet-9 {a record that names no run fails} -body {
    set record [regsub -line {^run = .*$} [dict get $good_plots doc/bode.txt] ""]
    lassign [datasheet_with [dict replace $good_plots doc/bode.txt $record] $good "run"] code out
    list $code [string match "*doc/bode.txt names no run*" $out]
} -result {1 1}

test datasheet-10 {a record of another plot fails} -body {
    set record [string map {"plot = bode.png" "plot = eye.png"} [dict get $good_plots doc/bode.txt]]
    lassign [datasheet_with [dict replace $good_plots doc/bode.txt $record] $good "run"] code out
    list $code [string match "*doc/bode.txt is no record of bode.png*" $out]
} -result {1 1}

test datasheet-11 {the conditions name the V_C source under which the figures hold} -body {
    lassign [datasheet $good "run"] code out
    list $code [string match "*| V_C source | an AC ground at the signal frequencies. Every figure is from an ideal voltage source on VC. `tia` has no decoupling on VC,*needs decoupling to VSS at VC, or the peaking rises |*" $out]
} -result {0 1}

file delete -force $scratch
cleanupTests
