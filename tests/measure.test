# measure.test: woosize/lib/measure.tcl against vector files of known figures
# (from tests/cases/measure/make_cases.tcl, written into a temp folder), a
# hand-computed second-order response, ngspice's noise of a resistor, and
# ngspice stand-ins that write their vectors as the rail and psrr benches do.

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

# Writes a deck into run_dir and runs ngspice there; errors when it fails.
proc run_deck {run_dir lines} {
    set chan [open [file join $run_dir deck.cir] w]
    puts $chan [join $lines \n]
    close $chan
    set saved [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $run_dir
    set status [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} message]
    cd $saved
    if {$status} {
        return -code error "ngspice failed: $message"
    }
}

# The figures of a bench on a run folder, which is then removed.
proc run_figures {bench run_dir} {
    set result [run_measure $bench $run_dir]
    file delete -force $run_dir
    lassign $result code stdout stderr
    if {$code != 0} {
        return -code error "measure.tcl $bench exited $code: $stderr"
    }
    return [parse_figures $stdout]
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

# ---- railop: VDD - VCORE and the reference current ----------------------------

test measure-railop-1 {drop is VDD - VCORE: 1.2 V over 1.1 V reads +100 mV, with VCORE and 5 uA} {
    case_figures railop railop_nominal
} {drop_mv 100 vcore_v 1.1 iref_ua 5}

test measure-railop-2 {VCORE 10 mV above VDD reads -10 mV} {
    case_figure railop railop_above_vdd drop_mv
} -10

test measure-limit-7 {rail_drop, max 10 mV: 10.1 is printed} {
    case_figure railop railop_past_limits drop_mv
} 10.1

test measure-limit-8 {rail_reference, min 1 uA: 0.99 is printed} {
    case_figure railop railop_past_limits iref_ua
} 0.99

# ---- startup: RC charges enter their band at tau ln(final / band) -------------
# The .op is VCORE 1.1 V and OUT 0.5 V (5 mV bands) and 5 uA (a 2 % band).

proc settle_us {tau_us final band} {
    expr {$tau_us * log($final / $band)}
}

test measure-startup-1 {VCORE (tau 1 us) settles last, over OUT (0.8 us) and the reference (0.6 us)} {
    set figures [case_figures startup startup_vcore_last]
    list [within [dict get $figures settle_us] [settle_us 1.0 1.1 0.005] 1e-4] \
        [within [dict get $figures settle_vcore_us] [settle_us 1.0 1.1 0.005] 1e-4] \
        [within [dict get $figures settle_out_us] [settle_us 0.8 0.5 0.005] 1e-4] \
        [within [dict get $figures settle_iref_us] [settle_us 0.6 1.0 0.02] 1e-4]
} {ok ok ok ok}

test measure-startup-2 {OUT (tau 1.2 us) settles last, over the reference (0.9 us) and VCORE (0.6 us)} {
    set figures [case_figures startup startup_out_last]
    list [within [dict get $figures settle_us] [settle_us 1.2 0.5 0.005] 1e-4] \
        [within [dict get $figures settle_vcore_us] [settle_us 0.6 1.1 0.005] 1e-4] \
        [within [dict get $figures settle_iref_us] [settle_us 0.9 1.0 0.02] 1e-4]
} {ok ok ok}

test measure-startup-3 {the reference (tau 1.5 us) settles last, over VCORE (0.5 us) and OUT (0.4 us)} {
    set figures [case_figures startup startup_iref_last]
    list [within [dict get $figures settle_us] [settle_us 1.5 1.0 0.02] 1e-4] \
        [within [dict get $figures settle_vcore_us] [settle_us 0.5 1.1 0.005] 1e-4] \
        [within [dict get $figures settle_out_us] [settle_us 0.4 0.5 0.005] 1e-4]
} {ok ok ok}

test measure-startup-4 {VCORE in its band at 2 us, out of it from 3 us: settled at 4 us, where it stays} {
    case_figure startup startup_leaves_band settle_vcore_us
} 4

test measure-limit-9 {rail_startup, max 10 us: 10.1 is printed} {
    case_figure startup startup_past_limit settle_us
} 10.1

test measure-startup-5 {a reference that never rises reads the run's end, 20 us} {
    set figures [case_figures startup startup_stuck_reference]
    list [dict get $figures settle_us] [dict get $figures settle_iref_us]
} {20 20}

test measure-startup-6 {a reference that rises to 4 % short of its .op value reads 20 us} {
    case_figure startup startup_reference_short settle_us
} 20

test measure-startup-7 {VCORE settling 6 mV off its .op value reads 20 us} {
    case_figure startup startup_vcore_off settle_us
} 20

# ---- startup from the held zero-current state ---------------------------------

test measure-limit-12 {rail_startup_held, max 10 us: 10.1 is printed, with the ramp's run settled} {
    set figures [case_figures startup startup_held_past_limit]
    list [within [dict get $figures held_settle_us] 10.1 1e-4] [expr {[dict get $figures settle_us] < 3.0}]
} {ok 1}

test measure-held-1 {a reference that stays at zero after its release reads the run's end, 20 us} {
    set figures [case_figures startup startup_held_stuck]
    list [dict get $figures held_settle_us] [dict get $figures held_settle_iref_us]
} {20 20}

test measure-held-2 {VCORE (tau 2 us) settles last, over the reference (1 us)} {
    set figures [case_figures startup startup_held_vcore_last]
    list [within [dict get $figures held_settle_us] [settle_us 2.0 1.1 0.005] 1e-4] \
        [within [dict get $figures held_settle_iref_us] [settle_us 1.0 1.0 0.02] 1e-4]
} {ok ok}

test measure-held-3 {the reference (tau 2 us) settles last, over VCORE (1 us)} {
    set figures [case_figures startup startup_held_iref_last]
    list [within [dict get $figures held_settle_us] [settle_us 2.0 1.0 0.02] 1e-4] \
        [within [dict get $figures held_settle_vcore_us] [settle_us 1.0 1.1 0.005] 1e-4]
} {ok ok}

# ---- loadstep: the swing past the final value over the largest deviation -------

proc overshoot {zeta} {
    expr {exp(-acos(-1.0) * $zeta / sqrt(1.0 - $zeta * $zeta))}
}

test measure-loadstep-1 {regulated dips, zeta 0.3 up and 0.5 down: the worse edge, 37.2 %} {
    set figures [case_figures loadstep loadstep_dip_up_worse]
    list [within [dict get $figures ring_pct] [expr {100.0 * [overshoot 0.3]}] 1e-3] \
        [within [dict get $figures ring_up_pct] [expr {100.0 * [overshoot 0.3]}] 1e-3] \
        [within [dict get $figures ring_down_pct] [expr {100.0 * [overshoot 0.5]}] 1e-3]
} {ok ok ok}

test measure-loadstep-2 {regulated dips, zeta 0.5 up and 0.3 down: the worse edge, 37.2 %} {
    set figures [case_figures loadstep loadstep_dip_down_worse]
    list [within [dict get $figures ring_pct] [expr {100.0 * [overshoot 0.3]}] 1e-3] \
        [within [dict get $figures ring_up_pct] [expr {100.0 * [overshoot 0.5]}] 1e-3] \
        [within [dict get $figures ring_down_pct] [expr {100.0 * [overshoot 0.3]}] 1e-3]
} {ok ok ok}

# A step to a new level overshoots by Mp, the step's own swing, then swings
# back past the final value by Mp^2: Mp^2 / (1 + Mp) of the largest deviation.
test measure-loadstep-3 {steps to a new level, zeta 0.2 and 0.4: the swing back after the overshoot} {
    set figures [case_figures loadstep loadstep_level]
    set up [overshoot 0.2]
    set down [overshoot 0.4]
    list [within [dict get $figures ring_up_pct] [expr {100.0 * $up * $up / (1.0 + $up)}] 1e-3] \
        [within [dict get $figures ring_down_pct] [expr {100.0 * $down * $down / (1.0 + $down)}] 1e-3]
} {ok ok}

test measure-limit-10 {rail_ringing, max 20 %: 20.1 is printed} {
    case_figure loadstep loadstep_past_limit ring_pct
} 20.1

test measure-loadstep-4 {a first-order droop and recovery does not ring} {
    case_figure loadstep loadstep_first_order ring_pct
} 0

test measure-loadstep-5 {an oscillation that grows reads 100 %} {
    case_figure loadstep loadstep_growing ring_pct
} 100

test measure-loadstep-6 {a 0.1 mV blip the other way does not stand in for the 10 mV dip} {
    case_figure loadstep loadstep_blip ring_pct
} 10

# ---- psrr: -20 log10 |v_out / v_dd| at 100 MHz, the least over the settings ----

test measure-psrr-1 {a ratio of 0.05 everywhere reads 26.02 dB} {
    within [case_figure psrr psrr_nominal psrr_100meg_db] [expr {-20.0 * log10(0.05)}] 1e-5
} ok

test measure-psrr-2 {ratio 0.2 in setting 2 and 0.1 in setting 7: 13.98 dB} {
    within [case_figure psrr psrr_worst_s2 psrr_100meg_db] [expr {-20.0 * log10(0.2)}] 1e-5
} ok

test measure-psrr-3 {ratio 0.1 in setting 2 and 0.2 in setting 7: 13.98 dB} {
    within [case_figure psrr psrr_worst_s7 psrr_100meg_db] [expr {-20.0 * log10(0.2)}] 1e-5
} ok

test measure-psrr-4 {a ratio of 2 in setting 9 reads -6.02 dB} {
    within [case_figure psrr psrr_gain psrr_100meg_db] [expr {-20.0 * log10(2.0)}] 1e-5
} ok

test measure-psrr-5 {a ratio rising as f^2, off the grid at 100 MHz, reads log-log} {
    within [case_figure psrr psrr_rising psrr_100meg_db] [expr {-20.0 * log10(0.05)}] 1e-6
} ok

test measure-limit-11 {psrr_100m, min 20 dB: 19.99 is printed} {
    case_figure psrr psrr_past_limit psrr_100meg_db
} 19.99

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
    railop missing_file  railop_missing_file  {1 of 1 vector files missing: railop\.txt}
    railop empty_dir     empty_dir            {1 of 1 vector files missing}
    railop non_numeric   railop_non_numeric   {railop\.txt:1: not a number '1\.1x'}
    railop truncated_line railop_truncated_line {railop\.txt:1: expected four numbers}
    railop two_rows      railop_two_rows      {railop\.txt: 2 rows, exactly one \.op row expected}
    railop empty_file    railop_empty_file    {railop\.txt: empty file}
    railop no_vdd        railop_no_vdd        {railop\.txt: VDD 0\.0 V in the \.op is not positive}
    startup missing_op   startup_missing_op   {1 of 3 vector files missing: startup_op\.txt}
    startup missing_waveform startup_missing_waveform {1 of 3 vector files missing: startup\.txt}
    startup empty_dir    empty_dir            {3 of 3 vector files missing}
    startup held_missing startup_held_missing {1 of 3 vector files missing: startup_held\.txt}
    startup held_truncated startup_held_truncated {startup_held\.txt:1501: expected four numbers}
    startup held_short_only startup_held_short_only {startup_held\.txt: the run ends at 12 us, short of 20 us}
    startup non_numeric  startup_non_numeric  {startup\.txt:40: non-finite number 'nan'}
    startup truncated_line startup_truncated_line {startup\.txt:1000: expected four numbers}
    startup time_repeated startup_time_repeated {startup\.txt:101: time .* does not increase}
    startup short_run    startup_short_run    {startup\.txt: the run ends at 15 us, short of 20 us}
    startup op_two_rows  startup_op_two_rows  {startup_op\.txt: 2 rows, exactly one \.op row expected}
    startup op_no_reference startup_op_no_reference {startup_op\.txt: reference current 0\.0 A in the \.op is not positive}
    loadstep missing_file loadstep_missing_file {1 of 1 vector files missing: loadstep\.txt}
    loadstep non_numeric loadstep_non_numeric {loadstep\.txt:50: not a number 'abc'}
    loadstep truncated_line loadstep_truncated_line {loadstep\.txt:5001: expected three numbers}
    loadstep time_repeated loadstep_time_repeated {loadstep\.txt:3: time .* does not increase}
    loadstep no_step     loadstep_no_step     {loadstep\.txt: the load current never rises}
    loadstep stays_up    loadstep_stays_up    {loadstep\.txt: the load current never falls back}
    loadstep ends_high   loadstep_ends_high   {loadstep\.txt: the load current ends at 3e-05 A, not back}
    loadstep flat_vcore  loadstep_flat_vcore  {loadstep\.txt: up edge: VCORE does not move}
    psrr missing_file    psrr_missing_file    {1 of 10 vector files missing: psrr_s3\.txt}
    psrr empty_dir       empty_dir            {10 of 10 vector files missing}
    psrr nan             psrr_nan             {psrr_s6\.txt:12: non-finite number 'nan'}
    psrr zero_value      psrr_zero_value      {psrr_s6\.txt:12: value 0\.0 is not positive}
    psrr stops_50meg     psrr_stops_50meg     {psrr_s0\.txt: 1e8 Hz is outside the sweep}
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
    run_deck $run_dir $deck
    set k_boltzmann 1.380649e-23
    set t_kelvin 300.15
    set expected_parthz [expr {sqrt(4.0 * $k_boltzmann * $t_kelvin / 1000.0) * 1e12}]
    within [dict get [run_figures noise $run_dir] in_500meg_max_parthz] $expected_parthz 0.02
} ok

# ---- ngspice stand-ins for the core rail and psrr benches ---------------------
# Each writes its vectors as the bench's control script does.

test measure-ngspice-railop {a 10 Ohm pass device and a 100 mV reference net read through a copy of 10 kOhm} {
    set run_dir [make_temp_dir ngspice]
    run_deck $run_dir {
        "* rail stand-in: VCORE behind 10 Ohm with 1 kOhm of load, NREF at 0.1 V"
        ".subckt standin VDD VCORE VSS"
        "Rpass VDD VCORE 10"
        "Rload VCORE VSS 1k"
        "Rtop VDD NREF 110k"
        "Rref NREF VSS 10k"
        ".ends"
        "Vdd vdd 0 1.2"
        "x1 vdd vcore 0 standin"
        "Eref nref_copy 0 x1.nref 0 1"
        "Vref nref_copy nref_meas 0"
        "Rcopy nref_meas 0 10k"
        ".control"
        "op"
        "let index = 0"
        "setscale index"
        "let vdd_v = v(vdd)"
        "let vcore_v = v(vcore)"
        "let iref_a = i(Vref)"
        "set wr_singlescale"
        "wrdata railop.txt vdd_v vcore_v iref_a"
        ".endc"
        ".end"
    }
    set figures [run_figures railop $run_dir]
    list [within [dict get $figures drop_mv] [expr {1000.0 * 1.2 * 10.0 / 1010.0}] 1e-5] \
        [within [dict get $figures vcore_v] [expr {1.2 * 1000.0 / 1010.0}] 1e-5] \
        [within [dict get $figures iref_ua] 10.0 1e-5]
} {ok ok ok}

test measure-ngspice-startup {RC charges from a VDD step: VCORE (1 us) settles last, at tau ln(1.1 V / 5 mV)} {
    set run_dir [make_temp_dir ngspice]
    run_deck $run_dir {
        "* start-up stand-in: VCORE tau 1 us, OUT tau 0.2 us to 0.55 V, reference v(vcore) / 220 kOhm"
        "Vdd vdd 0 dc 1.1 pwl(0 0 1n 1.1)"
        "R1 vdd vcore 1k"
        "C1 vcore 0 1n"
        "R2 vdd out 2k"
        "R3 out 0 2k"
        "C2 out 0 0.2n"
        "Eref ref 0 vcore 0 1"
        "Vref ref nref 0"
        "Rref nref 0 220k"
        ".ic v(vcore)=0"
        ".control"
        "op"
        "let index = 0"
        "setscale index"
        "let vcore_v = v(vcore)"
        "let out_v = v(out)"
        "let iref_a = i(Vref)"
        "set wr_singlescale"
        "wrdata startup_op.txt vcore_v out_v iref_a"
        "tran 10n 20u uic"
        "let iref_a = i(Vref)"
        "wrdata startup.txt v(vcore) v(out) iref_a"
        "alter @Vdd[pwl] = [ 0 1.1 1n 1.1 ]"
        "tran 10n 20u"
        "let iref_a = i(Vref)"
        "wrdata startup_held.txt v(vcore) v(out) iref_a"
        ".endc"
        ".end"
    }
    set figures [run_figures startup $run_dir]
    # the 1 ns ramp delays each charge by half of it; the held run starts
    # at full VDD with VCORE released from 0 V and OUT at its .op value
    list [within [dict get $figures settle_us] [expr {log(1.1 / 0.005) + 0.0005}] 1e-3] \
        [within [dict get $figures settle_out_us] [expr {0.2 * log(0.55 / 0.005) + 0.0005}] 1e-3] \
        [within [dict get $figures settle_iref_us] [expr {log(50.0) + 0.0005}] 1e-3] \
        [within [dict get $figures held_settle_us] [expr {log(1.1 / 0.005)}] 1e-3] \
        [dict get $figures held_settle_out_us] \
        [within [dict get $figures held_settle_iref_us] [expr {log(50.0)}] 1e-3]
} {ok ok ok ok 0 ok}

test measure-ngspice-loadstep {a parallel RLC (20 MHz, zeta 0.3) rings exp(-pi zeta / sqrt(1 - zeta^2)) = 37.2 % on both edges} {
    set run_dir [make_temp_dir ngspice]
    set zeta 0.3
    set c_f 10e-12
    set l_h [expr {1.0 / ((2.0 * acos(-1.0) * 20e6) ** 2 * $c_f)}]
    set r_ohm [expr {sqrt($l_h / $c_f) / (2.0 * $zeta)}]
    run_deck $run_dir [list \
        "* load-step stand-in: VCORE on L from 1.1 V, with C and a damping R to ground" \
        "Vs vs 0 1.1" "L1 vs vcore $l_h" "C1 vcore 0 $c_f" "Rd vcore 0 $r_ohm" \
        "Vload vcore vcore_load 0" \
        "Iload vcore_load 0 dc 0 pulse(0 100u 0.2u 1n 1n 3u 10u)" \
        ".control" "tran 0.5n 6.2u" "let iload_a = i(Vload)" "set wr_singlescale" \
        "wrdata loadstep.txt v(vcore) iload_a" ".endc" ".end"]
    set figures [run_figures loadstep $run_dir]
    set expected_pct [expr {100.0 * exp(-acos(-1.0) * $zeta / sqrt(1.0 - $zeta * $zeta))}]
    list [within [dict get $figures ring_up_pct] $expected_pct 0.01] \
        [within [dict get $figures ring_down_pct] $expected_pct 0.01]
} {ok ok}

# The option and tran lines of the load-step bench's own control script.
proc loadstep_tran_lines {} {
    set path [file join [file dirname $::here] xschem tb loadstep.ctl]
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines [regexp -all -inline -line {^(?:option|tran) .*$} $text]
    if {[llength [lsearch -all -regexp $lines {^tran }]] != 1} {
        return -code error "$path: expected one tran line, found: $lines"
    }
    return $lines
}

# The bench's steps follow only what the truncation error sees, and a ring
# of a fraction of a millivolt on 1.1 V moves little of a capacitor's charge.
# A bare RLC has no inner node that swings more, so this is the hard case.
test measure-ngspice-loadstep-small {the bench's own transient lines read a ring of 0.3 mV at 70 MHz and 0.1 mV at 200 MHz on 1.1 V (zeta 0.3, 37.2 %) within 2 %} {
    set zeta 0.3
    set c_f 0.5e-9
    set expected_pct [expr {100.0 * [overshoot $zeta]}]
    set verdicts {}
    foreach f_hz {70e6 200e6} {
        set run_dir [make_temp_dir ngspice]
        set l_h [expr {1.0 / ((2.0 * acos(-1.0) * $f_hz) ** 2 * $c_f)}]
        set r_ohm [expr {sqrt($l_h / $c_f) / (2.0 * $zeta)}]
        run_deck $run_dir [list \
            "* load-step stand-in: VCORE on L from 1.1 V, with C and a damping R to ground" \
            "Vs vs 0 1.1" "L1 vs vcore $l_h" "C1 vcore 0 $c_f" "Rd vcore 0 $r_ohm" \
            "Vload vcore vcore_load 0" \
            "Iload vcore_load 0 dc 0 pulse(0 100u 0.2u 1n 1n 3u 10u)" \
            ".control" {*}[loadstep_tran_lines] "let iload_a = i(Vload)" "set wr_singlescale" \
            "wrdata loadstep.txt v(vcore) iload_a" ".endc" ".end"]
        set figures [run_figures loadstep $run_dir]
        lappend verdicts [within [dict get $figures ring_up_pct] $expected_pct 0.02] \
            [within [dict get $figures ring_down_pct] $expected_pct 0.02]
    }
    set verdicts
} {ok ok ok ok}

test measure-ngspice-psrr {a divider of 9k over 1k from VDD reads 20 dB} {
    set run_dir [make_temp_dir ngspice]
    set deck {
        "* psrr stand-in: out = vdd / 10"
        "Vdd vdd 0 dc 1.2 ac 1"
        "R1 vdd out 9k"
        "R2 out 0 1k"
        ".control"
        "ac dec 20 1meg 1g"
        "let psrr_ratio = mag(v(out) / v(vdd))"
    }
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        lappend deck "wrdata psrr_s$k.txt psrr_ratio"
    }
    lappend deck ".endc" ".end"
    run_deck $run_dir $deck
    within [dict get [run_figures psrr $run_dir] psrr_100meg_db] 20.0 1e-6
} ok

file delete -force $temp_dir
cleanupTests
