# Tests of tools/datasheet.sh: it copies a signoff run's specification
# table under fixed conditions, and fails, writing nothing, on a missing,
# garbled or empty table. Runs in a scratch folder that holds the table
# where a signoff run leaves it (build/signoff/tia/spec/table.md).
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-datasheet-[pid]-[clock clicks]]
file mkdir $scratch

# Runs the script in a new folder whose table holds `text` (no table when
# text is the word none); returns {exit_code output}.
proc datasheet {text args} {
    global root scratch
    set dir [file join $scratch run-[clock clicks]]
    file mkdir [file join $dir build signoff tia spec]
    if {$text ne "none"} {
        set f [open [file join $dir build signoff tia spec table.md] w]
        puts -nonewline $f $text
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

file delete -force $scratch
cleanupTests
