# Tests of the setting search (xschem/tb/setting_search.ctl), run in ngspice on
# a stand-in TIA whose 1 MHz transimpedance falls linearly with V_C:
# |Z_T| = 64 dBOhm - 10 dB/V * V_C. A target out of reach must stop exactly at
# VC_MIN = 0.1 V or VC_MAX = VDD - 0.1 V, at VDD = 1.08, 1.20 and 1.32 V
# (design review R3), to the digits that ngspice prints and the bench sets;
# a target just inside reach must not.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set search_ctl [file join [file dirname $here] xschem tb setting_search.ctl]

# Runs the search once in a fresh folder; returns the V_C it found, as printed.
proc search_vc {vdd target_dbohm} {
    global search_ctl
    set dir [file join [temporaryDirectory] search-[pid]-[clock clicks]]
    file mkdir $dir
    set deck [file join $dir standin.sp]
    set f [open $deck w]
    puts $f "* stand-in TIA for the setting search: Z_T falls 10 dB a volt of V_C
.param vdd=$vdd
Vdd vdd 0 {vdd}
Vvc vc 0 0.6
Iin 0 in dc 0 ac 1
Rin in 0 1k
Bout out 0 V = v(in) * pow(10, (4 - 10 * v(vc)) / 20)
.control
op
let ss_vdd = v(vdd)
set ss_vdd_v = \"\$&ss_vdd\"
set target_dbohm = $target_dbohm
.include $search_ctl
echo \"vc_found_v = \$vc_found_v\"
.endc
.end"
    close $f
    set env_before [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b $deck 2>@1]
    file delete -force $dir
    if {![regexp -line {^vc_found_v = (\S+)$} $log -> vc]} {
        error "the search printed no vc_found_v:\n$log"
    }
    return $vc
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

cleanupTests
