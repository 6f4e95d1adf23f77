# Tests of the letter's equations, the four-node model and the response figures

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {response network tables triode tia} {
    source [file join $root woosize lib $library.tcl]
}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_model_[pid]_[clock microseconds]]
file mkdir $scratch

proc relative_error {got want} {
    return [expr {abs($got - $want) / abs($want)}]
}

proc within {got want tolerance} {
    if {[relative_error $got $want] <= $tolerance} {
        return ok
    }
    return "got $got, want $want within [expr {100.0 * $tolerance}] %"
}

# Logarithmic frequencies, per_decade points a decade, both ends included.
proc log_sweep {f_start f_stop per_decade} {
    set count [expr {int(round(log10($f_stop / $f_start) * $per_decade))}]
    set frequencies {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$f_start * 10.0 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

# A response {f re im ...} of H(s) given as a Tcl command on {re im} of s.
proc sampled {frequencies command} {
    set rows {}
    foreach f $frequencies {
        lappend rows $f {*}[{*}$command [list 0.0 [expr {2.0 * $::network::pi * $f}]]]
    }
    return $rows
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_inverse {a} {
    lassign $a re im
    set magnitude [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# w0^2 / (s^2 + s w0 / q + w0^2)
proc second_order {w0 q s} {
    lassign $s re im
    set den_re [expr {$re * $re - $im * $im + $re * $w0 / $q + $w0 * $w0}]
    set den_im [expr {2.0 * $re * $im + $im * $w0 / $q}]
    return [complex_multiply [list [expr {$w0 * $w0}] 0.0] [complex_inverse [list $den_re $den_im]]]
}

# 1 / (1 + s / p)^3
proc third_order {p s} {
    lassign $s re im
    set pole [complex_inverse [list [expr {1.0 + $re / $p}] [expr {$im / $p}]]]
    return [complex_multiply $pole [complex_multiply $pole $pole]]
}

# ---- response figures ----------------------------------------------------------

test w0-q-1.0 {a second-order response with Q = 0.5 gives back its w0 and Q} -body {
    set w0 [expr {2.0 * $::network::pi * 1e9}]
    set rows [sampled [log_sweep 1e6 20e9 100] [list second_order $w0 0.5]]
    lassign [::response::w0_q $rows q0.5] w0_got q_got
    list [within $w0_got $w0 0.001] [within $q_got 0.5 0.001]
} -result {ok ok}

test w0-q-1.1 {a second-order response with Q = 1.5 gives back its w0 and Q, and its peaking} -body {
    set w0 [expr {2.0 * $::network::pi * 1e9}]
    set rows [sampled [log_sweep 1e6 20e9 100] [list second_order $w0 1.5]]
    lassign [::response::w0_q $rows q1.5] w0_got q_got
    # peak of a second-order response: Q / sqrt(1 - 1 / (4 Q^2))
    set peaking_db [expr {20.0 * log10(1.5 / sqrt(1.0 - 1.0 / (4.0 * 1.5 * 1.5)))}]
    list [within $w0_got $w0 0.001] [within $q_got 1.5 0.001] \
        [within [::response::peaking_db $rows] $peaking_db 0.01]
} -result {ok ok ok}

test w0-q-1.2 {three equal poles p turn by 90 degrees at p / sqrt(3), where |H| is (3/4)^(3/2)} -body {
    set p [expr {2.0 * $::network::pi * 1e9}]
    set rows [sampled [log_sweep 1e6 20e9 100] [list third_order $p]]
    lassign [::response::w0_q $rows third] w0_got q_got
    list [within $w0_got [expr {$p / sqrt(3.0)}] 0.001] [within $q_got [expr {0.75 ** 1.5}] 0.001]
} -result {ok ok}

test w0-q-1.3 {a sweep that ends before the phase turns by 90 degrees is an error} -body {
    set w0 [expr {2.0 * $::network::pi * 1e9}]
    ::response::w0_q [sampled [log_sweep 1e6 0.5e9 100] [list second_order $w0 0.7]] short
} -returnCodes error -match glob -result {short: the phase never turns by 90 degrees*}

test w0-q-1.4 {a second-order bandwidth at Q = 1/sqrt(2) is w0} -body {
    set w0 [expr {2.0 * $::network::pi * 1e9}]
    set rows [sampled [log_sweep 1e6 20e9 100] [list second_order $w0 [expr {1.0 / sqrt(2.0)}]]]
    within [expr {2.0 * $::network::pi * [::response::bw_3db_hz $rows butterworth]}] $w0 0.001
} -result ok

test response-check-1.0 {a garbled response is an error} -body {
    ::response::check {1e6 1.0 0.0 2e6 nan 0.0} garbled
} -returnCodes error -result {garbled: 'nan' is not a finite number}

test response-check-1.1 {falling frequency is an error} -body {
    ::response::check {2e6 1.0 0.0 1e6 1.0 0.0} falling
} -returnCodes error -result {falling: frequency 1e6 Hz does not rise (previous 2e6 Hz)}

test response-check-1.2 {a sweep that starts 11 degrees off the real axis is refused, 9 degrees is taken} -body {
    set turned_11 [list 1e6 [expr {cos(11.0 * $::network::pi / 180)}] [expr {-sin(11.0 * $::network::pi / 180)}] 2e6 0.5 -0.5]
    set turned_9 [list 1e6 [expr {cos(9.0 * $::network::pi / 180)}] [expr {-sin(9.0 * $::network::pi / 180)}] 2e6 0.5 -0.5]
    list [catch {::response::check $turned_11 eleven} message] $message [catch {::response::check $turned_9 nine}]
} -result {1 {eleven: the response at 1e6 Hz is more than 10 degrees off the real axis, so the sweep does not start near DC} 0}

# ---- the letter's equations ---------------------------------------------------

# Worked by hand: g_m = 6 mS, g_m' = 9 mS, r_o = 1/(3 mS), R_LF = 2000 Ohm,
# R_GF = 1600 Ohm, C_O = 230 fF, C_PD = 620 fF.
#   A0  = g_m^2 r_o (g_m' R_LF - 1) / g_m' = 0.012 * 17 / 0.009 = 22.6667
#   w0^2 = g_m^2 g_m' r_o R_LF / (C_O C_PD R_GF) = 0.216 / 2.2816e-22,
#   w0  = 3.07686e10 rad/s
#   Q^2 = C_O g_m^2 r_o R_LF / (g_m' C_PD R_GF) = 5.52e-12 / 8.928e-12,
#   Q   = 0.786308; with g_m and g_m' swapped Q would read 1.4445.
test letter-1.0 {equations (1)-(3) against numbers worked by hand, g_m unequal to g_m'} -body {
    set figures [::tia::letter_figures 6e-3 9e-3 [expr {1.0 / 3e-3}] 2000.0 1600.0 230e-15 620e-15]
    list [within [dict get $figures a0] 22.6667 1e-4] [within [dict get $figures w0_rad_per_s] 3.07686e10 1e-4] \
        [within [dict get $figures q] 0.786308 1e-4] [within [dict get $figures tz_ohm] 1600.0 1e-9]
} -result {ok ok ok ok}

test letter-1.1 {equation (2) at low frequency is R_GF and turns by 90 degrees at the w0 of equation (3)} -body {
    set terms [list 6e-3 9e-3 [expr {1.0 / 3e-3}] 2000.0 1600.0 230e-15 620e-15]
    set rows {}
    foreach f [log_sweep 1e3 100e9 200] {
        lappend rows $f {*}[::tia::letter_transimpedance {*}$terms $f]
    }
    lassign [::response::w0_q $rows letter] w0 q
    list [within [::response::low_frequency_magnitude $rows] 1600.0 1e-6] [within $w0 3.07686e10 1e-3] \
        [within $q 0.786308 1e-3]
} -result {ok ok ok}

# ---- the four-node model ------------------------------------------------------

# Element values of tests/cases/model/linear_tt.sp.
set linear_op [dict create \
    inv1 {gm 5.8e-3 gds 0.23e-3 cgg 110e-15 cgd 20e-15 cdd 28e-15} \
    load1 {gm 2.9e-3 gds 0.116e-3 cgg 55.8e-15 cgd 10.4e-15 cdd 14.4e-15} \
    inv2 {gm 8.7e-3 gds 0.348e-3 cgg 164e-15 cgd 29.5e-15 cdd 41.6e-15} \
    inv3 {gm 5.8e-3 gds 0.23e-3 cgg 110e-15 cgd 20e-15 cdd 28e-15} \
    load3 {gm 8.7e-3 gds 0.348e-3 cgg 164e-15 cgd 29.5e-15 cdd 41.6e-15}]
set linear_gf {g 0.6e-3 c 50e-15}
set linear_lf {g 0.48e-3 c 40e-15}

# The `name = value` lines that a deck of tests/cases/model prints.
proc deck_figures {name} {
    global env
    set dir [file join $::scratch [file rootname $name]]
    file mkdir $dir
    set env(OMP_NUM_THREADS) 1
    set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $dir [file join $::here cases model $name]]
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    foreach key {z0_ohm bw_3db_hz peaking_db} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "$name printed no number for $key:\n$output"
        }
    }
    return $figures
}

test model-1.0 {the model's bandwidth and peaking equal those of the same circuit in ngspice, within 1 %} -body {
    set deck [deck_figures linear_tt.sp]
    set net [::tia::loop_network $linear_op $linear_gf $linear_lf 27]
    set rows [::network::response $net [log_sweep 1e6 20e9 400] IN OUT]
    list [within [::response::low_frequency_magnitude $rows] [dict get $deck z0_ohm] 0.001] \
        [within [::response::bw_3db_hz $rows model] [dict get $deck bw_3db_hz] 0.01] \
        [within [::response::peaking_db $rows] [dict get $deck peaking_db] 0.01]
} -result {ok ok ok}

# With no capacitance at N1 and N2 and no g_ds, the model holds the letter's
# assumptions when 1/r_o >> g_m' (the diode load holds N1), g_m' R_LF >> 1,
# the loop gain >> 1 and g_m' >> 1/R_GF: here 500, 1e4, 2000 and 1000 times.
set reduced_op [dict create \
    inv1 {gm 10e-3 gds 0 cgg 120e-15 cgd 0 cdd 0} \
    load1 {gm 0.5 gds 0 cgg 0 cgd 0 cdd 0} \
    inv2 {gm 1e-3 gds 0 cgg 0 cgd 0 cdd 0} \
    inv3 {gm 10e-3 gds 0 cgg 0 cgd 0 cdd 60e-15} \
    load3 {gm 1e-3 gds 0 cgg 0 cgd 0 cdd 0}]
set reduced_gf {g 1e-6 c 0}
set reduced_lf {g 1e-7 c 0}

test model-1.1 {with the N1 and N2 capacitances zero the model reduces to equations (2) and (3), within 1 %} -body {
    set net [::tia::loop_network $reduced_op $reduced_gf $reduced_lf 27]
    set c [dict get $net c]
    # C_PD: 500 fF photodiode and 120 fF of gate; C_O: 100 fF load and 60 fF of drain
    set letter [::tia::letter_figures 10e-3 1e-3 2.0 1e7 1e6 [lindex $c 3 3] [lindex $c 0 0]]
    set rows [::network::response $net [log_sweep 1e3 100e9 200] IN OUT]
    lassign [::response::w0_q $rows reduced] w0 q
    list [within [lindex $c 0 0] 620e-15 1e-9] [within [lindex $c 3 3] 160e-15 1e-9] \
        [within [::response::low_frequency_magnitude $rows] [dict get $letter tz_ohm] 0.01] \
        [within $w0 [dict get $letter w0_rad_per_s] 0.01] [within $q [dict get $letter q] 0.01]
} -result {ok ok ok ok ok}

test noise-1.0 {the input noise of the feedback resistor alone is 4kT/R_GF (the factor 2 of 2kT would fail)} -body {
    set net [::tia::loop_network $reduced_op $reduced_gf $reduced_lf 27]
    set noise [::network::input_noise $net 1e6 IN OUT]
    set want [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * 1e-6)}]
    within [dict get $noise sources r_gf] $want 0.01
} -result ok

test noise-1.1 {4kT/R of 1670 Ohm at 27 C is 3.1505 pA/rtHz} -body {
    within [expr {sqrt([::network::thermal_psd [expr {1.0 / 1670}] 27])}] 3.150522e-12 1e-5
} -result ok

test noise-1.2 {the total is the sum of the sources' powers} -body {
    set net [::tia::loop_network $linear_op $linear_gf $linear_lf 27]
    set noise [::network::input_noise $net 500e6 IN OUT]
    set sum 0.0
    dict for {name density} [dict get $noise sources] {
        set sum [expr {$sum + $density ** 2}]
    }
    list [within [dict get $noise total] [expr {sqrt($sum)}] 1e-9] [lsort [dict keys [dict get $noise sources]]]
} -result {ok {inv1 inv2 inv3 load1 load3 r_gf r_lf}}

test network-1.0 {a node with no path to ground is an error} -body {
    set net [::network::create {A B}]
    ::network::conductance net A 0 1e-3
    ::network::transimpedance $net 1e6 A B
} -returnCodes error -result {network: singular at 1e6 Hz (a node with no path to ground)}

test network-1.1 {an unknown node and a garbled value are errors} -body {
    set net [::network::create {A}]
    list [catch {::network::conductance net A X 1e-3} first] $first \
        [catch {::network::capacitance net A 0 abc} second] $second
} -result {1 {network: no node 'X' (nodes: A)} 1 {network: capacitance 'abc' is not a finite number}}

test network-1.2 {a divider of two conductances and a transconductance by hand} -body {
    # v(B) = -gm v(A) / g_b with v(A) = 1 A / g_a: -2e-3 * 1000 / 4e-3 = -500 Ohm
    set net [::network::create {A B}]
    ::network::conductance net A 0 1e-3
    ::network::conductance net B 0 4e-3
    ::network::transconductance net B 0 A 0 2e-3
    lassign [::network::transimpedance $net 1.0 A B] re im
    list [within $re -500.0 1e-12] [expr {abs($im) < 1e-9}]
} -result {ok 1}

file delete -force $scratch
cleanupTests
