# measure.test: woosize/lib/measure.tcl against vector files of known figures
# (from tests/cases/measure/make_cases.tcl, written into a temp folder), a
# hand-computed second-order response, and ngspice's noise of a resistor.

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set measure_script [file join [file dirname $here] woosize lib measure.tcl]
set case_generator [file join $here cases measure make_cases.tcl]
set tclsh [info nameofexecutable]

# A fresh folder of this run's own; removed at the end of the file.
proc make_temp_dir {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base woosize_measure_[pid]_[clock microseconds]_$tag]
    file mkdir $dir
    return $dir
}

# Runs measure.tcl; returns {exit_code stdout stderr}.
proc run_measure {args} {
    set out_file [file join $::temp_dir run.out]
    set err_file [file join $::temp_dir run.err]
    set code 0
    if {[catch {exec $::tclsh $::measure_script {*}$args > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error "measure.tcl did not run: $message"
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

# Figures of one run as a dict; any line that is not `name = value` errors.
proc parse_figures {stdout} {
    set figures [dict create]
    foreach line [split [string trimright $stdout \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            return -code error "unparsed output line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# All figures of a bench on one case folder; a failed run is an error.
proc case_figures {bench case} {
    lassign [run_measure $bench [file join $::cases_dir $case]] code stdout stderr
    if {$code != 0} {
        return -code error "measure.tcl $bench $case exited $code: $stderr"
    }
    return [parse_figures $stdout]
}

# One figure, as printed.
proc case_figure {bench case name} {
    dict get [case_figures $bench $case] $name
}

# A run that must fail: returns "exit=non-zero" and the stderr pattern's
# verdict, and says so when anything reached stdout.
proc failure_of {args} {
    set pattern [lindex $args end]
    lassign [run_measure {*}[lrange $args 0 end-1]] code stdout stderr
    set verdict [expr {$code != 0 ? "exit=non-zero" : "exit=0"}]
    if {$stdout ne ""} {
        append verdict " stdout='[string trim $stdout]'"
    }
    if {[regexp -- $pattern $stderr]} {
        append verdict " message=ok"
    } else {
        append verdict " message='[string trim $stderr]'"
    }
    return $verdict
}

# |a/b - 1| within tol, else the two values.
proc within {a b tol} {
    if {abs($a / $b - 1.0) <= $tol} {
        return ok
    }
    return "$a vs $b"
}

set temp_dir [make_temp_dir cases]
set cases_dir [file join $temp_dir cases]
exec $tclsh $case_generator $cases_dir

source $measure_script

# ---- the library ------------------------------------------------------------

test measure-library-1 {sourcing the file defines the procs and runs nothing} {
    llength [info procs ::measure::bw_3db_hz]
} 1

test measure-library-2 {bw interpolates linearly in log f and dB} {
    # 60 dB to 20 dB over a decade: -3.0103 dB lies 0.075257 decade above 1 GHz
    within [::measure::bw_3db_hz x {1e6 1000 1e9 1000 1e10 10}] \
        [expr {1e9 * 10 ** (10 * log10(2) / 40)}] 1e-12
} ok

test measure-library-3 {500 MHz reads log-log: 25x of 1 pA on an f^2 slope, not 45 pA} {
    within [::measure::interp_loglog x {1e8 1e-12 1e9 1e-10} 5e8] 25e-12 1e-12
} ok

test measure-library-4 {a falling response has no peaking} {
    ::measure::peaking_db {1e6 1000 1e9 900 1e10 10}
} 0.0

test measure-library-5 {bw is the lowest fall through -3 dB, not a later one} {
    # reaches -3 dB at 1 GHz, rises back to 0 dB at 2 GHz, falls again by 5 GHz
    set rows {1e6 1000 1e8 1000 1e9 707.106781 2e9 1000 5e9 500}
    within [::measure::bw_3db_hz x $rows] 1e9 1e-6
} ok

# ---- just past each limit of signoff/tia.limits.toml --------------------------

test measure-limit-1 {tz_high_gain, min 62 dBOhm: 61.99 is printed} {
    case_figure ac ac_past_limits tz_high_dbohm
} 61.99

test measure-limit-2 {tz_low_gain, max 54 dBOhm: 54.01 is printed} {
    case_figure ac ac_past_limits tz_low_dbohm
} 54.01

test measure-limit-3 {bw_every_setting, min 0.8 GHz: 0.799 is printed} {
    case_figure ac ac_past_limits bw_min_ghz
} 0.799

test measure-limit-4 {bw_ratio, max 1.25: 1.251 is printed} {
    case_figure ac ac_past_limits bw_ratio
} 1.251

test measure-limit-5 {peaking, max 2 dB: 2.01 is printed} {
    case_figure ac ac_past_limits peaking_max_db
} 2.01

test measure-limit-6 {noise_500m, max 12 pA/rtHz: 12.01 is printed} {
    case_figure noise noise_past_limit in_500meg_max_parthz
} 12.01

test measure-nominal-1 {nominal ac case: every figure, in order} {
    case_figures ac ac_nominal
} {tz_high_dbohm 62.5 tz_low_dbohm 53.5 bw_min_ghz 0.96 bw_ratio 1.09375 peaking_max_db 0.95}

test measure-nominal-2 {nominal noise case: the one figure} {
    case_figures noise noise_nominal
} {in_500meg_max_parthz 8}

# ---- the worst is picked wherever it sits -------------------------------------

test measure-order-1 {least bw in setting 2 (open), 0.90 in setting 7 (cl)} {
    case_figure ac ac_bw_min_s2 bw_min_ghz
} 0.85

test measure-order-2 {least bw in setting 7 (cl), 0.90 in setting 2 (open)} {
    case_figure ac ac_bw_min_s7 bw_min_ghz
} 0.85

test measure-order-3 {greater ratio on the open load (1.2 over 1.111; pooled loads would give 1.333)} {
    case_figure ac ac_ratio_open bw_ratio
} 1.2

test measure-order-4 {greater ratio on the cl load (1.15/0.95 over 1.18; pooled would give 1.242)} {
    case_figure ac ac_ratio_cl bw_ratio
} 1.21053

test measure-order-5 {greatest peaking in setting 3 (open), 0.5 dB in setting 8 (cl)} {
    case_figure ac ac_peak_s3 peaking_max_db
} 1.5

test measure-order-6 {greatest peaking in setting 8 (cl), 0.5 dB in setting 3 (open)} {
    case_figure ac ac_peak_s8 peaking_max_db
} 1.5

test measure-order-7 {greatest noise in setting 4, 8 pA in setting 6} {
    case_figure noise noise_max_s4 in_500meg_max_parthz
} 10

test measure-order-8 {greatest noise in setting 6, 8 pA in setting 4} {
    case_figure noise noise_max_s6 in_500meg_max_parthz
} 10

# ---- a second-order response computed by hand (R = 1 kOhm, f0 = 1.5 GHz) ---

test measure-second-order-1 {Q = 1/sqrt(2): bw = f0 within 1%, no peaking, 60 dBOhm} {
    set figures [case_figures ac ac_second_order_q0707]
    list [within [dict get $figures bw_min_ghz] 1.5 0.01] \
        [dict get $figures peaking_max_db] \
        [within [dict get $figures tz_high_dbohm] 60.0 1e-5] \
        [dict get $figures bw_ratio]
} {ok 0 ok 1}

test measure-second-order-2 {Q = 1: bw = 1.272 f0 and peaking 1.249 dB, within 1%} {
    set q 1.0
    set a [expr {1.0 - 1.0 / (2.0 * $q * $q)}]
    set bw_ghz [expr {1.5 * sqrt($a + sqrt($a * $a + 1.0))}]
    set peaking_db [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
    set figures [case_figures ac ac_second_order_q1]
    list [within [dict get $figures bw_min_ghz] $bw_ghz 0.01] \
        [within [dict get $figures peaking_max_db] $peaking_db 0.01]
} {ok ok}

# ---- which folder ----------------------------------------------------------------

test measure-dir-1 {DIR defaults to SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases_dir noise_nominal]
    set result [run_measure noise]
    unset ::env(SIGNOFF_DIR)
    set result
} {0 {in_500meg_max_parthz = 8
} {}}

test measure-dir-2 {DIR given wins over SIGNOFF_DIR} {
    set ::env(SIGNOFF_DIR) [file join $cases_dir empty_dir]
    set result [run_measure noise [file join $cases_dir noise_max_s4]]
    unset ::env(SIGNOFF_DIR)
    set result
} {0 {in_500meg_max_parthz = 10
} {}}

test measure-dir-3 {without DIR or SIGNOFF_DIR, the current folder} {
    set saved [pwd]
    unset -nocomplain ::env(SIGNOFF_DIR)
    cd [file join $cases_dir noise_past_limit]
    set result [run_measure noise]
    cd $saved
    set result
} {0 {in_500meg_max_parthz = 12.01
} {}}

test measure-start-1 {a sweep starting 0.09% above 1 MHz is accepted} {
    case_figures ac ac_first_near_1meg
} {tz_high_dbohm 62.5 tz_low_dbohm 53.5 bw_min_ghz 0.96 bw_ratio 1.09375 peaking_max_db 0.95}

# ---- what must fail: non-zero exit, nothing on stdout, a clear message -------

set broken {
    ac missing_file     ac_missing_file     {1 of 20 vector files missing: ac_s5_cl\.txt}
    ac empty_dir        empty_dir           {20 of 20 vector files missing}
    ac non_numeric      ac_non_numeric      {ac_s3_open\.txt:10: not a number 'abc'}
    ac three_columns    ac_three_columns    {ac_s3_open\.txt:10: expected two numbers}
    ac truncated_line   ac_truncated_line   {ac_s3_open\.txt:31: expected two numbers}
    ac truncated_short  ac_truncated_short  {ac_s3_open\.txt: 1 row\(s\), at least 2 needed}
    ac truncated_sweep  ac_truncated_sweep  {ac_s3_open\.txt: \|Z_T\| never falls to z0/sqrt\(2\)}
    ac empty_file       ac_empty_file       {ac_s3_open\.txt: empty file}
    ac nan              ac_nan              {ac_s3_open\.txt:20: non-finite number 'nan'}
    ac inf              ac_inf              {ac_s3_open\.txt:20: non-finite number '-inf'}
    ac zero_value       ac_zero_value       {ac_s3_open\.txt:20: value 0\.0 is not positive}
    ac freq_repeated    ac_freq_repeated    {ac_s3_open\.txt:2: frequency .* does not increase}
    ac first_not_1meg   ac_first_not_1meg   {ac_s3_open\.txt:1: sweep starts at 1011000\.0 Hz, not at 1 MHz}
    noise missing_file  noise_missing_file  {1 of 10 vector files missing: noise_s7\.txt}
    noise empty_dir     empty_dir           {10 of 10 vector files missing}
    noise inf           noise_inf           {noise_s2\.txt:5: non-finite number 'inf'}
    noise non_numeric   noise_non_numeric   {noise_s2\.txt:5: not a number '4\.1e-12x'}
    noise stops_400meg  noise_stops_400meg  {noise_s0\.txt: 5e8 Hz is outside the sweep}
    noise starts_600meg noise_starts_600meg {noise_s0\.txt: 5e8 Hz is outside the sweep}
}
foreach {bench name case pattern} $broken {
    test measure-fail-$bench-$name "$bench bench on case $case fails" {
        failure_of $bench [file join $cases_dir $case] $pattern
    } {exit=non-zero message=ok}
}

test measure-fail-dir {a DIR that does not exist fails} {
    failure_of ac [file join $cases_dir no_such_case] {no_such_case: no such folder}
} {exit=non-zero message=ok}

test measure-fail-bench {a bench name other than ac or noise fails} {
    failure_of op [file join $cases_dir ac_nominal] {unknown bench 'op'}
} {exit=non-zero message=ok}

test measure-fail-usage {no arguments fails with the usage} {
    failure_of {^usage: }
} {exit=non-zero message=ok}

# ---- ngspice: a 1 kOhm resistor's input-referred noise is sqrt(4kT/R) ------

test measure-ngspice-1 {inoise_spectrum of 1 kOhm at 27 C reads 4.07 pA/rtHz within 2%} {
    set run_dir [make_temp_dir ngspice]
    set deck [list "* 1 kOhm from in to 0, current-driven: input noise is sqrt(4kT/R)" \
        "Iin 0 in dc 0 ac 1" "R1 in 0 1k" ".noise v(in) Iin dec 20 1meg 2g" \
        ".control" "run" "setplot noise1"]
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        lappend deck "wrdata noise_s$k.txt inoise_spectrum"
    }
    lappend deck ".endc" ".end"
    set chan [open [file join $run_dir resistor.cir] w]
    puts $chan [join $deck \n]
    close $chan
    set saved [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $run_dir
    set status [catch {exec ngspice -b resistor.cir > ngspice.log 2>@1} message]
    cd $saved
    if {$status} {
        file delete -force $run_dir
        return -code error "ngspice failed: $message"
    }
    set result [run_measure noise $run_dir]
    file delete -force $run_dir
    lassign $result code stdout stderr
    if {$code != 0} {
        return -code error "measure.tcl noise exited $code: $stderr"
    }
    set k_boltzmann 1.380649e-23
    set t_kelvin 300.15
    set expected_parthz [expr {sqrt(4.0 * $k_boltzmann * $t_kelvin / 1000.0) * 1e12}]
    within [dict get [parse_figures $stdout] in_500meg_max_parthz] $expected_parthz 0.02
} ok

file delete -force $temp_dir
cleanupTests
