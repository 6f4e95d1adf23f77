# all.tcl: runs every tests/*.test, each in its own tclsh, and exits non-zero
# when a test fails or a test file errors.
#
#   tclsh tests/all.tcl [tcltest options, e.g. -file measure.test -verbose bpe]

package require Tcl 8.6
package require tcltest 2.5

namespace eval ::all {
    variable counts {}
    variable file_errors 0
    variable pending ""
}

# tcltest calls this just before it prints the summary and zeroes its counts.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::all::counts [array get numTests]
}

# A transform on stdout: passes everything through and counts the files
# that runAllTests reports as "Test file error:" (they have no test counts).
proc ::all::watch_stdout {command chan args} {
    variable pending
    variable file_errors
    switch -- $command {
        initialize {return {initialize finalize write flush}}
        finalize {return}
        flush {return}
        write {
            set data [lindex $args 0]
            append pending $data
            set lines [split $pending \n]
            set pending [lindex $lines end]
            foreach line [lrange $lines 0 end-1] {
                if {[string match "Test file error:*" $line]} {
                    incr file_errors
                }
            }
            return $data
        }
    }
}

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

chan push stdout ::all::watch_stdout
set any_failure [tcltest::runAllTests]
flush stdout
chan pop stdout

array set totals $::all::counts
if {![info exists totals(Total)]} {
    puts stderr "all.tcl: tcltest printed no summary; nothing is known to have passed"
    exit 1
}
set failed [expr {$totals(Failed) + $::all::file_errors}]
puts "$totals(Passed) passed, $failed failed"
if {$totals(Total) == 0} {
    puts stderr "all.tcl: no test ran"
    exit 1
}
exit [expr {($any_failure || $failed > 0) ? 1 : 0}]
