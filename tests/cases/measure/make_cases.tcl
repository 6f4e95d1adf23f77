# Vector files in wrdata's format for tests/measure.test, one folder a case,
# written into the temp folder that the test names.

package require Tcl 8.6

namespace eval ::cases {
    variable pi [expr {acos(-1.0)}]
    variable settings {0 1 2 3 4 5 6 7 8 9}
    variable loads {open cl}
    # the ac bench's sweep
    variable f_ac_start_hz 1e6
    variable f_ac_stop_hz 20e9
    # -3 dB expressed as a fraction in dB: 20 log10(1/sqrt(2))
    variable db_3 [expr {-10.0 * log10(2.0)}]
}

# One wrdata row: " f  v " with nine significant digits, as ngspice prints.
proc ::cases::row_text {f v} {
    format " %.8e  %.8e " $f $v
}

# Writes rows {f v f v ...} as a wrdata file.
proc ::cases::write_vector {path rows} {
    set chan [open $path w]
    foreach {f v} $rows {
        puts $chan [row_text $f $v]
    }
    close $chan
}

# Frequencies from f_start to f_stop, n_per_decade points a decade.
proc ::cases::log_grid {f_start f_stop n_per_decade} {
    set decades [expr {log10($f_stop / $f_start)}]
    set n [expr {int(floor($decades * $n_per_decade + 1e-9))}]
    set grid {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend grid [expr {$f_start * 10.0 ** ($i / double($n_per_decade))}]
    }
    return $grid
}

# A grid joined with breakpoints; grid points within 0.1% of one are dropped
# so every breakpoint lies on the grid exactly and frequencies stay distinct.
proc ::cases::merge_grid {grid breaks} {
    set merged $breaks
    foreach f $grid {
        set near 0
        foreach b $breaks {
            if {abs($f / $b - 1.0) < 1e-3} {
                set near 1
            }
        }
        if {!$near} {
            lappend merged $f
        }
    }
    return [lsort -real $merged]
}

# Linear interpolation of y in log10 f through breakpoints {f y f y ...}.
proc ::cases::interp_logf {breaks f} {
    foreach {f_lo y_lo} [lrange $breaks 0 end-2] {f_hi y_hi} [lrange $breaks 2 end] {
        if {$f_lo <= $f && $f <= $f_hi} {
            set t [expr {(log10($f) - log10($f_lo)) / (log10($f_hi) - log10($f_lo))}]
            return [expr {$y_lo + $t * ($y_hi - $y_lo)}]
        }
    }
    error "interp_logf: $f outside the breakpoints"
}

# |Z_T| piecewise linear in log f and dB, with its crossing, peak and z0 set:
# flat to bw/8, a peak of peaking_db at bw/2, then through -3 dB at bw_hz on
# one straight segment (bw/1.5 to bw*1.5), so the measured bw is exact.
proc ::cases::shaped_ac_rows {z0_dbohm bw_hz peaking_db {f_start 1e6}} {
    variable f_ac_stop_hz
    variable db_3
    set db_a -2.0
    # bw is the log-midpoint of the segment, so the crossing is its mean
    set db_b [expr {2.0 * $db_3 - $db_a}]
    set breaks [list \
        $f_start 0.0 \
        [expr {$bw_hz / 8.0}] 0.0 \
        [expr {$bw_hz / 2.0}] $peaking_db \
        [expr {$bw_hz / 1.5}] $db_a \
        [expr {$bw_hz * 1.5}] $db_b \
        $f_ac_stop_hz -40.0]
    set break_freqs {}
    foreach {f y} $breaks {
        lappend break_freqs $f
    }
    set rows {}
    foreach f [merge_grid [log_grid $f_start $f_ac_stop_hz 20] $break_freqs] {
        set db [expr {$z0_dbohm + [interp_logf $breaks $f]}]
        lappend rows $f [expr {10.0 ** ($db / 20.0)}]
    }
    return $rows
}

# |Z(f)| = R w0^2 / |w0^2 - w^2 + j w w0 / Q|, sampled 50 points a decade.
proc ::cases::second_order_rows {r_ohm f0_hz q} {
    variable pi
    variable f_ac_start_hz
    variable f_ac_stop_hz
    set w0 [expr {2.0 * $pi * $f0_hz}]
    set rows {}
    foreach f [log_grid $f_ac_start_hz $f_ac_stop_hz 50] {
        set w [expr {2.0 * $pi * $f}]
        set z [expr {$r_ohm * $w0 * $w0 / hypot($w0 * $w0 - $w * $w, $w * $w0 / $q)}]
        lappend rows $f $z
    }
    return $rows
}

# Noise density in A/rtHz: flat below 100 MHz, rising as f^2 above it, with
# n500 pA/rtHz at 500 MHz; 5 points a decade put 398 and 631 MHz around
# 500 MHz, where only a log-log interpolation returns n500 exactly.
proc ::cases::noise_rows {n500_parthz {f_start 1e6} {f_stop 2e9}} {
    set rows {}
    foreach f [log_grid $f_start $f_stop 5] {
        set f_eff [expr {max($f, 1e8)}]
        lappend rows $f [expr {$n500_parthz * 1e-12 * ($f_eff / 5e8) ** 2}]
    }
    return $rows
}

# Writes the 20 ac files of one case; spec is a dict k -> load -> {z0 bw pk}.
proc ::cases::write_ac_case {dir spec} {
    variable settings
    variable loads
    file mkdir $dir
    foreach k $settings {
        foreach load $loads {
            lassign [dict get $spec $k $load] z0_dbohm bw_ghz peaking_db
            write_vector [file join $dir ac_s${k}_${load}.txt] \
                [shaped_ac_rows $z0_dbohm [expr {$bw_ghz * 1e9}] $peaking_db]
        }
    }
}

# The nominal spec: settings 62.5 .. 53.5 dBOhm, distinct bandwidths and
# peaking, every figure inside the limits.
proc ::cases::nominal_spec {} {
    variable settings
    set spec [dict create]
    foreach k $settings {
        set z0 [expr {62.5 - $k}]
        dict set spec $k open [list $z0 [expr {1.00 + 0.01 * $k}] [expr {0.5 + 0.05 * $k}]]
        dict set spec $k cl [list $z0 [expr {0.96 + 0.01 * $k}] [expr {0.3 + 0.05 * $k}]]
    }
    return $spec
}

# Sets one field (0 z0, 1 bw, 2 peaking) of one file in a spec.
proc ::cases::set_field {spec k load field value} {
    dict set spec $k $load [lreplace [dict get $spec $k $load] $field $field $value]
    return $spec
}

# The same value in one field of every file.
proc ::cases::set_all {spec field value} {
    variable settings
    variable loads
    foreach k $settings {
        foreach load $loads {
            set spec [set_field $spec $k $load $field $value]
        }
    }
    return $spec
}

# Writes the ten noise files of one case from a list of ten densities.
proc ::cases::write_noise_case {dir n500_list {f_start 1e6} {f_stop 2e9}} {
    file mkdir $dir
    foreach k {0 1 2 3 4 5 6 7 8 9} n500 $n500_list {
        write_vector [file join $dir noise_s${k}.txt] [noise_rows $n500 $f_start $f_stop]
    }
}

# Replaces line line_no (from 1) of a file with text.
proc ::cases::replace_line {path line_no text} {
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    set lines [lreplace $lines [expr {$line_no - 1}] [expr {$line_no - 1}] $text]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# Keeps the first n_keep lines of a file, then appends tail verbatim.
proc ::cases::truncate_file {path n_keep {tail ""}} {
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [join [lrange $lines 0 [expr {$n_keep - 1}]] \n]
    if {$n_keep > 0} {
        puts -nonewline $chan \n
    }
    puts -nonewline $chan $tail
    close $chan
}

# Line number (from 1) of the first row at or above f_hz.
proc ::cases::line_at {path f_hz} {
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    set n 0
    foreach line $lines {
        incr n
        if {[lindex $line 0] >= $f_hz * (1 - 1e-9)} {
            return $n
        }
    }
    error "line_at: no row at $f_hz Hz in $path"
}

# The passing ac cases: nominal, past every limit, worst-picks in both orders.
proc ::cases::write_ac_figure_cases {out} {
    set nominal [nominal_spec]
    write_ac_case [file join $out ac_nominal] $nominal

    # just past each limit: 61.99, 54.01 dBOhm, 0.799 GHz, ratio 1.251, 2.01 dB
    set spec [set_all $nominal 1 0.9]
    set spec [set_all $spec 2 1.0]
    # tz is read on the open load; the cl files sit inside the limits
    set spec [set_field $spec 0 open 0 61.99]
    set spec [set_field $spec 0 cl 0 62.3]
    set spec [set_field $spec 9 open 0 54.01]
    set spec [set_field $spec 9 cl 0 53.7]
    set spec [set_field $spec 4 cl 1 0.799]
    set spec [set_field $spec 6 cl 1 [expr {0.799 * 1.251}]]
    set spec [set_field $spec 1 open 2 2.01]
    write_ac_case [file join $out ac_past_limits] $spec

    # least bandwidth in setting 2 (open), then in setting 7 (cl)
    set spec [set_all $nominal 1 1.0]
    write_ac_case [file join $out ac_bw_min_s2] \
        [set_field [set_field $spec 2 open 1 0.85] 7 cl 1 0.90]
    write_ac_case [file join $out ac_bw_min_s7] \
        [set_field [set_field $spec 2 open 1 0.90] 7 cl 1 0.85]

    # open ratio 1.2 > cl ratio 1.111; pooling both loads would give 1.333
    set spec [set_field [set_field $spec 3 open 1 1.2] 5 cl 1 0.9]
    write_ac_case [file join $out ac_ratio_open] $spec
    # cl ratio 1.15/0.95 > open ratio 1.18; pooling would give 1.18/0.95
    set spec [set_all $nominal 1 1.0]
    set spec [set_field $spec 3 open 1 1.18]
    set spec [set_field [set_field $spec 8 cl 1 1.15] 1 cl 1 0.95]
    write_ac_case [file join $out ac_ratio_cl] $spec

    # greatest peaking in setting 3 (open), then in setting 8 (cl)
    set spec [set_all $nominal 2 0.2]
    write_ac_case [file join $out ac_peak_s3] \
        [set_field [set_field $spec 3 open 2 1.5] 8 cl 2 0.5]
    write_ac_case [file join $out ac_peak_s8] \
        [set_field [set_field $spec 3 open 2 0.5] 8 cl 2 1.5]
}

# Second-order responses, R = 1 kOhm, f0 = 1.5 GHz, in all twenty files.
proc ::cases::write_second_order_cases {out} {
    variable settings
    variable loads
    foreach {name q} [list q0707 [expr {1.0 / sqrt(2.0)}] q1 1.0] {
        set dir [file join $out ac_second_order_$name]
        file mkdir $dir
        set rows [second_order_rows 1000.0 1.5e9 $q]
        foreach k $settings {
            foreach load $loads {
                write_vector [file join $dir ac_s${k}_${load}.txt] $rows
            }
        }
    }
}

# Broken ac cases: the nominal case with one file damaged each.
proc ::cases::write_ac_broken_cases {out} {
    set nominal [nominal_spec]
    foreach name {missing_file non_numeric three_columns truncated_line
            truncated_short truncated_sweep empty_file nan inf zero_value
            freq_repeated first_not_1meg first_near_1meg} {
        write_ac_case [file join $out ac_$name] $nominal
    }
    set victim ac_s3_open.txt
    file delete [file join $out ac_missing_file ac_s5_cl.txt]
    replace_line [file join $out ac_non_numeric $victim] 10 " 6.30957344e+06  abc "
    replace_line [file join $out ac_three_columns $victim] 10 \
        " 6.30957344e+06  3.16227766e+03  0.00000000e+00 "
    # cut inside a row, as a full disk or a killed run leaves it
    truncate_file [file join $out ac_truncated_line $victim] 30 " 3.1622776"
    truncate_file [file join $out ac_truncated_short $victim] 1
    # ends at 500 MHz, before |Z_T| falls 3 dB
    set path [file join $out ac_truncated_sweep $victim]
    truncate_file $path [line_at $path 5e8]
    truncate_file [file join $out ac_empty_file $victim] 0
    replace_line [file join $out ac_nan $victim] 20 " 1.00000000e+07  nan "
    replace_line [file join $out ac_inf $victim] 20 " 1.00000000e+07  -inf "
    replace_line [file join $out ac_zero_value $victim] 20 " 1.00000000e+07  0.00000000e+00 "
    # line 2 repeats line 1's frequency
    set path [file join $out ac_freq_repeated $victim]
    replace_line $path 2 [row_text 1e6 1333.5]
    # sweeps that start 1.1% and 0.09% above 1 MHz
    set spec [nominal_spec]
    lassign [dict get $spec 3 open] z0 bw pk
    write_vector [file join $out ac_first_not_1meg $victim] \
        [shaped_ac_rows $z0 [expr {$bw * 1e9}] $pk 1.011e6]
    write_vector [file join $out ac_first_near_1meg $victim] \
        [shaped_ac_rows $z0 [expr {$bw * 1e9}] $pk 1.0009e6]
}

# Noise cases: past the limit, worst in both orders, broken files.
proc ::cases::write_noise_cases {out} {
    write_noise_case [file join $out noise_nominal] {8.0 7.9 7.8 7.7 7.6 7.5 7.4 7.3 7.2 7.1}
    write_noise_case [file join $out noise_past_limit] {11.0 5 5 5 5 5 5 5 5 12.01}
    write_noise_case [file join $out noise_max_s4] {5 5 5 5 10.0 5 8.0 5 5 5}
    write_noise_case [file join $out noise_max_s6] {5 5 5 5 8.0 5 10.0 5 5 5}
    set flat {5 5 5 5 5 5 5 5 5 5}
    write_noise_case [file join $out noise_stops_400meg] $flat 1e6 4e8
    write_noise_case [file join $out noise_starts_600meg] $flat 6e8 2e9
    foreach name {missing_file inf non_numeric} {
        write_noise_case [file join $out noise_$name] $flat
    }
    file delete [file join $out noise_missing_file noise_s7.txt]
    replace_line [file join $out noise_inf noise_s2.txt] 5 " 6.30957344e+06  inf "
    replace_line [file join $out noise_non_numeric noise_s2.txt] 5 " 6.30957344e+06  4.1e-12x "
    file mkdir [file join $out empty_dir]
}

# ---- core rail and psrr cases ---------------------------------------------------

# Writes rows (each a list of numbers) as a wrdata file of several columns.
proc ::cases::write_table {path rows} {
    set chan [open $path w]
    foreach row $rows {
        set words {}
        foreach x $row {
            lappend words [format %.10e $x]
        }
        puts $chan " [join $words {  }] "
    }
    close $chan
}

# The one .op row that a deck writes: an index of 0, then the values.
proc ::cases::write_op_row {path values} {
    write_table $path [list [list 0.0 {*}$values]]
}

# railop: VDD, VCORE and the reference current in the .op.
proc ::cases::write_railop_cases {out} {
    foreach {name vdd_v vcore_v iref_a} {
        railop_nominal     1.2  1.1     5e-6
        railop_past_limits 1.08 1.0699  0.99e-6
        railop_above_vdd   1.08 1.09    5e-6
        railop_no_vdd      0.0  1.1     5e-6
    } {
        file mkdir [file join $out $name]
        write_op_row [file join $out $name railop.txt] [list $vdd_v $vcore_v $iref_a]
    }
    foreach name {missing_file non_numeric truncated_line two_rows empty_file} {
        file mkdir [file join $out railop_$name]
        write_op_row [file join $out railop_$name railop.txt] {1.2 1.1 5e-6}
    }
    file delete [file join $out railop_missing_file railop.txt]
    replace_line [file join $out railop_non_numeric railop.txt] 1 " 0.0  1.2  1.1x  5.0e-06 "
    truncate_file [file join $out railop_truncated_line railop.txt] 0 " 0.0  1.2  1.1"
    write_table [file join $out railop_two_rows railop.txt] {{0 1.2 1.1 5e-6} {1 1.2 1.1 5e-6}}
    truncate_file [file join $out railop_empty_file railop.txt] 0
}

# Start-up waveforms on a 10 ns grid from 10 ns to end_us, each signal a
# command prefix that takes the time in s and returns the value; the .op
# row is op. The run from the held zero-current state (startup_held.txt)
# repeats the ramp's signals unless held gives its own three.
proc ::cases::write_startup_case {dir op vcore out iref {end_us 20.0} {held {}}} {
    file mkdir $dir
    write_op_row [file join $dir startup_op.txt] $op
    if {$held eq ""} {
        set held [list $vcore $out $iref]
    }
    set n [expr {round($end_us * 100.0)}]
    foreach file {startup.txt startup_held.txt} signals [list [list $vcore $out $iref] $held] {
        lassign $signals vcore_signal out_signal iref_signal
        set rows {}
        for {set i 1} {$i <= $n} {incr i} {
            set t [expr {$i * 1e-8}]
            lappend rows [list $t [{*}$vcore_signal $t] [{*}$out_signal $t] [{*}$iref_signal $t]]
        }
        write_table [file join $dir $file] $rows
    }
}

# An RC charge to final with time constant tau_s.
proc ::cases::rc {final tau_s t} {
    expr {$final * (1.0 - exp(-$t / $tau_s))}
}

# A ramp from 0 that reaches final at t_end_s, then holds it.
proc ::cases::ramp {final t_end_s t} {
    expr {$t >= $t_end_s ? $final : $final * $t / $t_end_s}
}

# A value held from the start.
proc ::cases::held {value t} {
    return $value
}

# Piecewise linear through breakpoints {t v t v ...}, held past the last.
proc ::cases::pwl {breaks t} {
    foreach {t_lo v_lo} [lrange $breaks 0 end-2] {t_hi v_hi} [lrange $breaks 2 end] {
        if {$t <= $t_hi} {
            return [expr {$v_lo + ($v_hi - $v_lo) * ($t - $t_lo) / ($t_hi - $t_lo)}]
        }
    }
    return [lindex $breaks end]
}

# startup: the .op is VCORE 1.1 V, OUT 0.5 V and 5 uA. An RC charge enters
# its band at tau ln(final / band): ln 220 for VCORE, ln 100 for OUT and
# ln 50 for the reference (2 %).
proc ::cases::write_startup_cases {out} {
    set op {1.1 0.5 5e-6}
    foreach {name tau_vcore_us tau_out_us tau_iref_us} {
        startup_vcore_last 1.0 0.8 0.6
        startup_out_last   0.6 1.2 0.9
        startup_iref_last  0.5 0.4 1.5
    } {
        write_startup_case [file join $out $name] $op \
            [list rc 1.1 [expr {$tau_vcore_us * 1e-6}]] \
            [list rc 0.5 [expr {$tau_out_us * 1e-6}]] \
            [list rc 5e-6 [expr {$tau_iref_us * 1e-6}]]
    }
    set fast_out [list rc 0.5 0.5e-6]
    set fast_iref [list rc 5e-6 0.5e-6]

    # a ramp that enters VCORE's 5 mV band at exactly 10.1 us
    set t_end_s [expr {10.1e-6 / (1.0 - 0.005 / 1.1)}]
    write_startup_case [file join $out startup_past_limit] $op \
        [list ramp 1.1 $t_end_s] $fast_out $fast_iref

    # VCORE in its band by 2 us, out of it from 3 to 4 us (10 mV above)
    write_startup_case [file join $out startup_leaves_band] $op \
        [list pwl {0 0 2e-6 1.1 3e-6 1.1 3.5e-6 1.11 4.5e-6 1.1}] $fast_out $fast_iref

    # the reference never rises, or rises to 4 % short of its .op value
    write_startup_case [file join $out startup_stuck_reference] $op \
        [list rc 1.1 0.5e-6] $fast_out [list held 1e-9]
    write_startup_case [file join $out startup_reference_short] $op \
        [list rc 1.1 0.5e-6] $fast_out [list rc 4.8e-6 0.5e-6]
    # VCORE settles 6 mV off its .op value
    write_startup_case [file join $out startup_vcore_off] $op \
        [list rc 1.094 0.5e-6] $fast_out $fast_iref

    foreach name {missing_op missing_waveform non_numeric truncated_line
            time_repeated short_run op_two_rows op_no_reference} {
        write_startup_case [file join $out startup_$name] $op \
            [list rc 1.1 0.5e-6] $fast_out $fast_iref
    }
    file delete [file join $out startup_missing_op startup_op.txt]
    file delete [file join $out startup_missing_waveform startup.txt]
    set path [file join $out startup_non_numeric startup.txt]
    replace_line $path 40 " 4.0e-07  1.0e+00  nan  1.0e-06 "
    truncate_file [file join $out startup_truncated_line startup.txt] 999 " 1.0e-05  1.1  0.5"
    set path [file join $out startup_time_repeated startup.txt]
    replace_line $path 101 " 1.0000000000e-06  1.0  0.5  5.0e-06 "
    write_startup_case [file join $out startup_short_run] $op \
        [list rc 1.1 0.5e-6] $fast_out [list held 1e-9] 15.0
    write_table [file join $out startup_op_two_rows startup_op.txt] {{0 1.1 0.5 5e-6} {0 1.1 0.5 5e-6}}
    write_op_row [file join $out startup_op_no_reference startup_op.txt] {1.1 0.5 0.0}

    # the held run apart from a ramp that settles fast: its VCORE enters
    # the band at 10.1 us, its reference never rises, or its latest signal
    # is VCORE in one case and the reference in the other
    set fast_vcore [list rc 1.1 0.5e-6]
    set fast [list $fast_vcore $fast_out $fast_iref]
    write_startup_case [file join $out startup_held_past_limit] $op {*}$fast 20.0 \
        [list [list ramp 1.1 $t_end_s] $fast_out $fast_iref]
    write_startup_case [file join $out startup_held_stuck] $op {*}$fast 20.0 \
        [list $fast_vcore $fast_out [list held 0.0]]
    write_startup_case [file join $out startup_held_vcore_last] $op {*}$fast 20.0 \
        [list [list rc 1.1 2e-6] $fast_out [list rc 5e-6 1e-6]]
    write_startup_case [file join $out startup_held_iref_last] $op {*}$fast 20.0 \
        [list [list rc 1.1 1e-6] $fast_out [list rc 5e-6 2e-6]]

    foreach name {held_missing held_truncated} {
        write_startup_case [file join $out startup_$name] $op {*}$fast
    }
    file delete [file join $out startup_held_missing startup_held.txt]
    truncate_file [file join $out startup_held_truncated startup_held.txt] 1500 " 1.5e-05  1.1"
    write_startup_case [file join $out startup_held_short_only] $op {*}$fast 20.0 $fast
    truncate_file [file join $out startup_held_short_only startup_held.txt] 1200
}

# A second-order response to a step at t = 0: the step response (VCORE
# moving by step to a new level) or the impulse-like response of a
# regulated rail (a damped sine of amplitude step, back to where it was).
proc ::cases::second_order_step {shape step f_hz zeta t} {
    variable pi
    if {$t <= 0.0} {
        return 0.0
    }
    set w_n [expr {2.0 * $pi * $f_hz}]
    set w_d [expr {$w_n * sqrt(1.0 - $zeta * $zeta)}]
    set decay [expr {exp(-$zeta * $w_n * $t)}]
    if {$shape eq "level"} {
        return [expr {$step * (1.0 - $decay * (cos($w_d * $t) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($w_d * $t)))}]
    }
    return [expr {$step * $decay * sin($w_d * $t)}]
}

# A load step on a 0.05 ns grid for 300 ns after each edge and 10 ns
# elsewhere: 100 uA with 1 ns edges at 0.2 us (up) and 1.7 us (down), to
# 3.2 us. VCORE starts at 1.1 V; up and down are command prefixes that take
# the time since their edge and return VCORE's change from the level before
# it (down's change is added to up's last value).
proc ::cases::write_loadstep_case {dir up down {i_top_a 100e-6} {i_end_a 0.0}} {
    file mkdir $dir
    set times {}
    foreach {t_from t_to dt} {0 0.2e-6 10e-9  0.2e-6 0.5e-6 0.05e-9
            0.5e-6 1.7e-6 10e-9  1.7e-6 2.0e-6 0.05e-9  2.0e-6 3.2e-6 10e-9} {
        set n [expr {round(($t_to - $t_from) / $dt)}]
        for {set i 0} {$i < $n} {incr i} {
            lappend times [expr {$t_from + $i * $dt}]
        }
    }
    lappend times 3.2e-6
    set t_up 0.2e-6
    set t_down 1.7e-6
    set v_up_end [expr {1.1 + [{*}$up [expr {$t_down - $t_up}]]}]
    set rows {}
    foreach t $times {
        set i_load [pwl [list 0 0 $t_up 0 [expr {$t_up + 1e-9}] $i_top_a \
            $t_down $i_top_a [expr {$t_down + 1e-9}] $i_end_a] $t]
        if {$t <= $t_down} {
            set v [expr {1.1 + [{*}$up [expr {$t - $t_up}]]}]
        } else {
            set v [expr {$v_up_end + [{*}$down [expr {$t - $t_down}]]}]
        }
        lappend rows [list $t $v $i_load]
    }
    write_table [file join $dir loadstep.txt] $rows
}

# loadstep: VCORE falls when the current is drawn and rises when it stops.
proc ::cases::write_loadstep_cases {out} {
    # a regulated rail, damped sines of 20 mV at 50 MHz; zeta 0.3 and 0.5
    foreach {name zeta_up zeta_down} {
        loadstep_dip_up_worse   0.3 0.5
        loadstep_dip_down_worse 0.5 0.3
    } {
        write_loadstep_case [file join $out $name] \
            [list second_order_step dip -0.02 50e6 $zeta_up] \
            [list second_order_step dip 0.02 50e6 $zeta_down]
    }
    # a saturated rail: steps of 1 mV to a new level, zeta 0.2 then 0.4
    write_loadstep_case [file join $out loadstep_level] \
        [list second_order_step level -0.001 50e6 0.2] \
        [list second_order_step level 0.001 50e6 0.4]
    # dips of 10 mV that swing back 2.01 mV past their final value, and 1 mV
    write_loadstep_case [file join $out loadstep_past_limit] \
        [list pwl {0 0 2e-9 -0.01 10e-9 0.00201 20e-9 0}] \
        [list pwl {0 0 2e-9 0.01 10e-9 -0.001 20e-9 0}]
    # a droop with no ringing: first order down, then back up
    write_loadstep_case [file join $out loadstep_first_order] \
        [list rc -0.001 20e-9] [list rc 0.001 20e-9]
    # a 0.1 mV blip the other way before a 10 mV dip that swings 1 mV back
    write_loadstep_case [file join $out loadstep_blip] \
        [list pwl {0 0 0.5e-9 0.0001 1e-9 0 3e-9 -0.01 10e-9 0.001 20e-9 0}] \
        [list pwl {0 0 2e-9 0.01 10e-9 0}]
    # an oscillation that grows: 10 mV down, 15 mV past final, 20 mV back
    write_loadstep_case [file join $out loadstep_growing] \
        [list pwl {0 0 2e-9 -0.01 10e-9 0.015 20e-9 -0.02 30e-9 0}] \
        [list pwl {0 0 2e-9 0.01 10e-9 0}]

    set dip_up [list second_order_step dip -0.02 50e6 0.3]
    set dip_down [list second_order_step dip 0.02 50e6 0.3]
    foreach name {missing_file non_numeric truncated_line time_repeated} {
        write_loadstep_case [file join $out loadstep_$name] $dip_up $dip_down
    }
    file delete [file join $out loadstep_missing_file loadstep.txt]
    replace_line [file join $out loadstep_non_numeric loadstep.txt] 50 " 4.9e-07  1.1e+00  abc "
    truncate_file [file join $out loadstep_truncated_line loadstep.txt] 5000 " 1.0e-06  1.1"
    replace_line [file join $out loadstep_time_repeated loadstep.txt] 3 " 1.0e-08  1.1  0.0 "
    write_loadstep_case [file join $out loadstep_no_step] $dip_up $dip_down 0.0
    write_loadstep_case [file join $out loadstep_stays_up] $dip_up [list held 0.0] 100e-6 100e-6
    write_loadstep_case [file join $out loadstep_ends_high] $dip_up $dip_down 100e-6 30e-6
    write_loadstep_case [file join $out loadstep_flat_vcore] [list held 0.0] $dip_down
}

# |v_out / v_dd| of each setting from 1 MHz to 1 GHz, 20 points a decade:
# flat, or rising as f^2 on a grid shifted off 100 MHz, where only a
# log-log interpolation returns the ratio exactly.
proc ::cases::write_psrr_case {dir ratios {rising 0} {f_start 1e6} {f_stop 1e9}} {
    file mkdir $dir
    foreach k {0 1 2 3 4 5 6 7 8 9} ratio $ratios {
        set rows {}
        foreach f [log_grid $f_start $f_stop 20] {
            if {$rising} {
                set f [expr {$f * 1.07}]
            }
            lappend rows $f [expr {$rising ? $ratio * ($f / 1e8) ** 2 : $ratio}]
        }
        write_vector [file join $dir psrr_s${k}.txt] $rows
    }
}

proc ::cases::write_psrr_cases {out} {
    set flat {0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05}
    write_psrr_case [file join $out psrr_nominal] $flat
    write_psrr_case [file join $out psrr_worst_s2] {0.05 0.05 0.2 0.05 0.05 0.05 0.05 0.1 0.05 0.05}
    write_psrr_case [file join $out psrr_worst_s7] {0.05 0.05 0.1 0.05 0.05 0.05 0.05 0.2 0.05 0.05}
    write_psrr_case [file join $out psrr_past_limit] [lreplace $flat 4 4 [expr {10.0 ** (-19.99 / 20.0)}]]
    write_psrr_case [file join $out psrr_gain] [lreplace $flat 9 9 2.0]
    write_psrr_case [file join $out psrr_rising] $flat 1
    write_psrr_case [file join $out psrr_stops_50meg] $flat 0 1e6 5e7
    foreach name {missing_file nan zero_value} {
        write_psrr_case [file join $out psrr_$name] $flat
    }
    file delete [file join $out psrr_missing_file psrr_s3.txt]
    replace_line [file join $out psrr_nan psrr_s6.txt] 12 " 3.98107171e+06  nan "
    replace_line [file join $out psrr_zero_value psrr_s6.txt] 12 " 3.98107171e+06  0.00000000e+00 "
}

proc ::cases::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh make_cases.tcl OUTDIR"
        return 2
    }
    set out [lindex $argv 0]
    file mkdir $out
    write_ac_figure_cases $out
    write_second_order_cases $out
    write_ac_broken_cases $out
    write_noise_cases $out
    write_railop_cases $out
    write_startup_cases $out
    write_loadstep_cases $out
    write_psrr_cases $out
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::cases::main $::argv]
}
