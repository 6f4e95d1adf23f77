# The setting search (xschem/tb/setting_search.ctl) in ngspice on stand-in
# TIAs, against the twelve halvings of commit 2c4b0bb
# (tests/cases/search/bisection.ctl).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set search_ctl [file join [file dirname $here] xschem tb setting_search.ctl]
set bisection_ctl [file join $here cases search bisection.ctl]

# |Z_T| of the stand-ins, in dB of the output over 1 A, as a B-source
# expression in v(vc): a line falling 10 dB a volt (64 dBOhm at 0 V), and a
# knee like the TIA's, flat near 64.6 dBOhm at low V_C and falling about
# 0.12 dB a mV past 0.7 V
array set standin_db {
    linear {4 - 10 * v(vc)}
    knee {4.6 - 120 * 0.045 * ln(1 + exp((v(vc) - 0.7) / 0.045))}
}

# Runs a search over a list of targets in one fresh ngspice run, as a bench
# runs it over its settings; returns the V_C it found for each, as printed.
proc search_vcs {ctl vdd targets {shape linear}} {
    global standin_db
    set dir [file join [temporaryDirectory] search-[pid]-[clock clicks]]
    file mkdir $dir
    set deck [file join $dir standin.sp]
    set lines [list "* stand-in TIA for the setting search" ".param vdd=$vdd" \
        "Vdd vdd 0 {vdd}" "Vvc vc 0 0.6" "Iin 0 in dc 0 ac 1" "Rin in 0 1k" \
        "Bout out 0 V = v(in) * pow(10, ($standin_db($shape)) / 20)" \
        .control op "let ss_vdd = v(vdd)" {set ss_vdd_v = "$&ss_vdd"}]
    foreach target_dbohm $targets {
        lappend lines "set target_dbohm = $target_dbohm" ".include $ctl" \
            {echo "vc_found_v = $vc_found_v"}
    }
    lappend lines .endc .end
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b $deck 2>@1]
    file delete -force $dir
    set found [regexp -all -inline -line {^vc_found_v = (\S+)$} $log]
    if {[llength $found] != 2 * [llength $targets]} {
        error "the search printed [expr {[llength $found] / 2}] of [llength $targets] vc_found_v lines:\n$log"
    }
    set vcs {}
    foreach {line vc} $found {
        lappend vcs $vc
    }
    return $vcs
}

# The V_C of one target, found by the search alone.
proc search_vc {vdd target_dbohm} {
    lindex [search_vcs $::search_ctl $vdd [list $target_dbohm]] 0
}

# Z_T of the stand-in at a V_C, in dBOhm.
proc standin_dbohm {vc} { expr {64.0 - 10.0 * $vc} }

foreach vdd {1.08 1.20 1.32} {
    set vc_max [expr {$vdd - 0.1}]
    set step [expr {($vdd - 0.2) / 4096.0}]

    test search-high-out-of-reach-$vdd "a target above Z_T(VC_MIN) stops exactly at VC_MIN, VDD = $vdd V" -body {
        search_vc $vdd 70
    } -result 0.1

    test search-high-just-past-$vdd "a target 0.01 dB above Z_T(VC_MIN) still stops exactly at VC_MIN, VDD = $vdd V" -body {
        search_vc $vdd [expr {[standin_dbohm 0.1] + 0.01}]
    } -result 0.1

    test search-high-just-inside-$vdd "a target 0.05 dB below Z_T(VC_MIN) is found above VC_MIN, VDD = $vdd V" -body {
        set vc [search_vc $vdd [expr {[standin_dbohm 0.1] - 0.05}]]
        expr {$vc > 0.1 && abs($vc - 0.105) <= $step}
    } -result 1

    test search-low-out-of-reach-$vdd "a target below Z_T(VC_MAX) stops exactly at VC_MAX, VDD = $vdd V" -body {
        expr {abs([search_vc $vdd 40] - $vc_max) < 1e-9}
    } -result 1

    test search-low-just-past-$vdd "a target 0.01 dB below Z_T(VC_MAX) still stops exactly at VC_MAX, VDD = $vdd V" -body {
        expr {abs([search_vc $vdd [expr {[standin_dbohm $vc_max] - 0.01}]] - $vc_max) < 1e-9}
    } -result 1

    test search-low-just-inside-$vdd "a target 0.05 dB above Z_T(VC_MAX) is found below VC_MAX, VDD = $vdd V" -body {
        set vc [search_vc $vdd [expr {[standin_dbohm $vc_max] + 0.05}]]
        expr {$vc < $vc_max && abs($vc - ($vc_max - 0.005)) <= $step}
    } -result 1

    test search-in-reach-$vdd "a target in reach is found within one step of 1/4096 of the range, VDD = $vdd V" -body {
        set vc [search_vc $vdd 59]
        expr {abs($vc - 0.5) <= $step}
    } -result 1
}

# ---- against the bisection of 2c4b0bb -----------------------------------------

set settings {62.5 61.5 60.5 59.5 58.5 57.5 56.5 55.5 54.5 53.5}
# |Z_T| of the knee stand-in at a V_C, in dBOhm
proc knee_dbohm {vc} {
    expr {64.6 - 120 * 0.045 * log(1 + exp(($vc - 0.7) / 0.045))}
}

foreach vdd {1.08 1.20 1.32} {
    foreach shape {linear knee} {
        test search-settings-$shape-$vdd "the ten settings in a bench's order, $shape stand-in, VDD = $vdd V: the same step as the bisection" -body {
            set new [search_vcs $search_ctl $vdd $settings $shape]
            set old [search_vcs $bisection_ctl $vdd $settings $shape]
            expr {$new eq $old ? "same" : "new $new, bisection $old"}
        } -result same
    }

    # 0.01 dB inside and past each end of V_C's range, in a bench's order
    # and out of it
    set z_min [knee_dbohm 0.1]
    set z_max [knee_dbohm [expr {$vdd - 0.1}]]
    set ends [list [expr {$z_min - 0.01}] [expr {$z_min + 0.01}] [expr {$z_max + 0.01}] [expr {$z_max - 0.01}]]
    test search-order-$vdd "targets out of order, 0.01 dB inside and past both ends, knee stand-in, VDD = $vdd V: the same step as the bisection" -body {
        set targets [list 53.5 62.5 70 40 62 60 {*}$ends 59.9 59.8 {*}[lreverse $ends]]
        set new [search_vcs $search_ctl $vdd $targets knee]
        set old [search_vcs $bisection_ctl $vdd $targets knee]
        expr {$new eq $old ? "same" : "new $new, bisection $old"}
    } -result same

    test search-knee-ends-$vdd "knee stand-in, VDD = $vdd V: 0.01 dB past the high-gain end stops at VC_MIN, 0.01 dB inside does not; 0.01 dB past the low-gain end stops at VC_MAX" -body {
        lassign [search_vcs $search_ctl $vdd $ends knee] high_inside high_past low_inside low_past
        list [expr {$high_inside > 0.1}] $high_past [expr {abs($low_past - ($vdd - 0.1)) < 1e-9}]
    } -result {1 0.1 1}

    # The knee falls 0.12 dB a mV at VC_MAX, so its last grid step spans
    # 0.03 dB at 1.20 V: a target 0.01 dB inside stops at VC_MAX too (as
    # the bisection does, see search-order), one 0.1 dB inside does not.
    test search-knee-low-inside-$vdd "knee stand-in, VDD = $vdd V: 0.1 dB inside the low-gain end is found below VC_MAX, within one step of where |Z_T| meets it" -body {
        set vc [lindex [search_vcs $search_ctl $vdd [list [expr {$z_max + 0.1}]] knee] 0]
        set step [expr {($vdd - 0.2) / 4096.0}]
        list [expr {$vc < $vdd - 0.1}] [expr {[knee_dbohm [expr {$vc - $step}]] > $z_max + 0.1 && [knee_dbohm [expr {$vc + $step}]] <= $z_max + 0.1}]
    } -result {1 1}
}

cleanupTests
