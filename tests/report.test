# Tests of tools/tt_report.sh, the tt figure report of `make`. A stand-in
# `signoff` script early on PATH prints what each case needs; the real
# command is not run here (the CI run of `make` runs it).
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-report-[pid]-[clock clicks]]
file mkdir $scratch

# Runs the report for `benches` with a stand-in signoff that prints `text`
# and exits `rc`; returns {exit_code output}.
proc report {text rc benches {pending_rows {}}} {
    global root scratch
    set pending [file join $scratch pending-[clock clicks]]
    set f [open $pending w]
    puts -nonewline $f [join $pending_rows \n]
    close $f
    set ::env(PENDING) $pending
    set bin [file join $scratch bin-[clock clicks]]
    file mkdir $bin
    set fake [file join $bin signoff]
    set f [open $fake w]
    puts $f "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $rc"
    close $f
    file attributes $fake -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set code 0
    if {[catch {exec sh [file join $root tools tt_report.sh] {*}$benches 2>@1} out opts]} {
        set status [dict get $opts -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 99}]
    }
    set ::env(PATH) $saved
    unset ::env(PENDING)
    return [list $code $out]
}

test report-1 {a bench with its figure line and rows met passes} -body {
    lindex [report "ac tt: bw_min_ghz=1.06, peaking_max_db=1.5\nrow peaking, met: 1.5 dB" 0 ac] 0
} -result 0

test report-2 {a missed row with exit 1 is a figure, not a build error} -body {
    lindex [report "ac tt: peaking_max_db=2.29\nrow peaking, missed: 2.29 dB (at most 2) at tt" 1 ac] 0
} -result 0

test report-3 {exit 1 with no missed row fails} -body {
    lassign [report "ac tt: peaking_max_db=1.5\nrow peaking, met: 1.5 dB" 1 ac] code out
    list $code [string match "*exited 1 with no missed row*" $out]
} -result {1 1}

test report-4 {a bench that prints no figure line fails, even with exit 0} -body {
    lassign [report "ngspice: error in deck" 0 ac] code out
    list $code [string match "*printed no figure line*" $out]
} -result {1 1}

test report-5 {a figure line of another bench does not stand for this one} -body {
    lindex [report "noise tt: in_500meg_max_parthz=9.96" 0 ac] 0
} -result 1

test report-6 {a corner suffix such as vdd=1.32 is read as a figure line} -body {
    lindex [report "op tt vdd=1.32: power_mw=4.13" 0 op] 0
} -result 0

test report-7 {no bench named fails} -body {
    lindex [report "" 0 {}] 0
} -result 2

test report-8 {of two benches in one run, the one without its figure line is named} -body {
    lassign [report "ac tt: bw_min_ghz=1.06\nrow peaking, met: 1.5 dB" 0 {ac noise}] code out
    list $code [string match "*bench noise printed no figure line*" $out] [string match "*bench ac printed*" $out]
} -result {1 1 0}

test report-9 {a run that prints an error for its figures fails, even beside a missed row of another bench} -body {
    set text "op tt: power_mw=3.21\nop tt vdd=1.32: ngspice: vector x is not available or has zero length.\npsrr tt: psrr_100meg_db=5.67\nrow psrr_100m, missed: 5.67 dB (at least 20) at tt"
    lassign [report $text 1 {op psrr}] code out
    list $code [string match "*a run of bench op printed no figures*" $out] [string match "*bench psrr*" $out]
} -result {1 1 0}

test report-10 {a row not measured fails the report} -body {
    lassign [report "op tt: power_mw=3.21\nrow power, not measured: 1 of 2 runs gave no value" 1 op] code out
    list $code [string match "*a row was not measured*" $out]
} -result {1 1}

test report-11 {a row not measured that stands in pending is written down and does not fail} -body {
    set text "railop tt: drop_mv=215.2\nrow rail_well_bias, not measured: 1 of 1 runs gave no value"
    lassign [report $text 1 railop {"tia:spec:rail_well_bias       not built yet: the well bias"}] code out
    list $code [string match "*row rail_well_bias is not measured and stands in*" $out]
} -result {0 1}

test report-12 {a row not measured fails though pending names another row} -body {
    set text "railop tt: drop_mv=215.2\nrow rail_well_bias, not measured: 1 of 1 runs gave no value"
    lassign [report $text 1 railop {"tia:spec:rail_well_startup    not built yet: the well bias"}] code out
    list $code [string match "*a row was not measured: rail_well_bias*" $out]
} -result {1 1}

test report-13 {a pending row named like the row but of another block does not excuse it} -body {
    set text "railop tt: drop_mv=215.2\nrow rail_well_bias, not measured: 1 of 1 runs gave no value"
    lindex [report $text 1 railop {"vcgen:spec:rail_well_bias     not built yet"}] 0
} -result 1

file delete -force $scratch
cleanupTests
