# Bench figures from the vectors that a bench wrote, as `name = value`
# lines (tclsh woosize/lib/measure.tcl BENCH [DIR]). A bad or missing input
# is an error with a non-zero exit, and nothing is printed before then.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] eye.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools prbs_pattern.tcl]

namespace eval ::measure {
    # ten gain settings: k = 0 is the high-gain end, k = 9 the low-gain end
    variable settings {0 1 2 3 4 5 6 7 8 9}
    # OUT unloaded, and with the bench's load capacitor
    variable loads {open cl}
    variable f_start_hz 1e6
    # the ac sweep must start at 1 MHz within this fraction
    variable f_start_tol 1e-3
    variable f_noise_hz 5e8
    # the predict bench: the two settings, their files and servo targets
    variable predict_settings {high predict_high.txt 62.5 low predict_low.txt 53.5}
    # woosize predict runs from the project's root, two folders above this one
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # a command prefix that takes {corner setting_dbohm} and returns the
    # output of woosize predict; tests put their own in its place
    variable predictor ::measure::run_prediction
    # the startup bench's bands about the .op values, in V and as a fraction
    variable settle_band_v 0.005
    variable settle_band_fraction 0.02
    # its run's least length, so that a reference stuck at zero reads past
    # the 10 us limit
    variable startup_end_s 20e-6
    variable f_psrr_hz 1e8
    # the prbs bench: bits before the window, then two whole periods
    variable prbs_settle_bits 4
    variable prbs_measured_bits 254
    variable prbs_settings {high 0 low 9}
}

# A plain decimal number as wrdata prints it; rejects nan, inf and hex.
proc ::measure::is_decimal {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Reads one wrdata file into a flat list of rows, one number for each of
# columns, every number finite. The first column is the scale: a frequency
# is positive and rising, a time starts at 0 or later and rises, and the
# index of an .op's one row is taken as it is. With positive_value, the
# second column must be above zero too.
proc ::measure::read_rows {path columns {positive_value 0} {scale frequency}} {
    if {![file isfile $path]} {
        error "$path: missing vector file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    # wrdata ends its last row with a newline; any other empty line is damage
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        error "$path: empty file, no rows"
    }
    set count [llength $columns]
    set count_word [lindex {zero one two three four five} $count]
    set rows {}
    set line_no 0
    set x_prev ""
    foreach line [split $text \n] {
        incr line_no
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path:$line_no: expected $count_word numbers ([join $columns {, }]), got [llength $words] field(s): '[string trim $line]'"
        }
        set numbers {}
        foreach word $words {
            if {![is_decimal $word]} {
                if {[regexp -nocase {^[-+]?(nan|inf)} $word]} {
                    error "$path:$line_no: non-finite number '$word'"
                }
                error "$path:$line_no: not a number '$word'"
            }
            set number [expr {double($word)}]
            # a decimal beyond double range reads as inf: not finite either
            if {abs($number) > 1.7976931348623157e308} {
                error "$path:$line_no: non-finite number"
            }
            lappend numbers $number
        }
        set x [lindex $numbers 0]
        switch -exact -- $scale {
            frequency {
                if {$x <= 0.0} {
                    error "$path:$line_no: frequency $x Hz is not positive"
                }
                if {$x_prev ne "" && $x <= $x_prev} {
                    error "$path:$line_no: frequency $x Hz does not increase (previous $x_prev Hz)"
                }
            }
            time {
                if {$x < 0.0} {
                    error "$path:$line_no: time $x s is negative"
                }
                if {$x_prev ne "" && $x <= $x_prev} {
                    error "$path:$line_no: time $x s does not increase (previous $x_prev s)"
                }
            }
            index {}
            default {
                error "read_rows: unknown scale '$scale'"
            }
        }
        set v [lindex $numbers 1]
        if {$positive_value && $v <= 0.0} {
            error "$path:$line_no: value $v is not positive (no dB or log of it)"
        }
        set x_prev $x
        lappend rows {*}$numbers
    }
    return $rows
}

# Reads one wrdata file of a positive value into a flat list {f v f v ...}.
proc ::measure::read_vector {path} {
    set rows [read_rows $path {frequency value} 1]
    if {[llength $rows] < 4} {
        error "$path: [expr {[llength $rows] / 2}] row(s), at least 2 needed"
    }
    return $rows
}

# Errors unless the sweep starts at 1 MHz, where z0 is read.
proc ::measure::check_start_1meg {path rows} {
    variable f_start_hz
    variable f_start_tol
    set f0 [lindex $rows 0]
    if {abs($f0 / $f_start_hz - 1.0) > $f_start_tol} {
        error "$path:1: sweep starts at $f0 Hz, not at 1 MHz (within 0.1%)"
    }
}

# Lowest frequency where |Z| falls through z0/sqrt(2), linear in log f and dB.
proc ::measure::bw_3db_hz {path rows} {
    set z0 [lindex $rows 1]
    set db_cut [expr {20.0 * log10($z0 / sqrt(2.0))}]
    foreach {f_lo v_lo} [lrange $rows 0 end-2] {f_hi v_hi} [lrange $rows 2 end] {
        if {$v_hi <= $z0 / sqrt(2.0)} {
            set db_lo [expr {20.0 * log10($v_lo)}]
            set db_hi [expr {20.0 * log10($v_hi)}]
            set t [expr {($db_cut - $db_lo) / ($db_hi - $db_lo)}]
            return [expr {10.0 ** (log10($f_lo) + $t * (log10($f_hi) - log10($f_lo)))}]
        }
    }
    error "$path: |Z_T| never falls to z0/sqrt(2) within the sweep (ends at [lindex $rows end-1] Hz)"
}

# Greatest rise of |Z| above its first (1 MHz) value, in dB.
proc ::measure::peaking_db {rows} {
    set z0 [lindex $rows 1]
    set v_max $z0
    foreach {f v} $rows {
        if {$v > $v_max} {
            set v_max $v
        }
    }
    return [expr {20.0 * log10($v_max / $z0)}]
}

# Value at frequency f_hz, interpolated log-log between the points around it.
proc ::measure::interp_loglog {path rows f_hz} {
    foreach {f_lo v_lo} [lrange $rows 0 end-2] {f_hi v_hi} [lrange $rows 2 end] {
        if {$f_lo <= $f_hz && $f_hz <= $f_hi} {
            set t [expr {(log10($f_hz) - log10($f_lo)) / (log10($f_hi) - log10($f_lo))}]
            return [expr {10.0 ** (log10($v_lo) + $t * (log10($v_hi) - log10($v_lo)))}]
        }
    }
    error "$path: $f_hz Hz is outside the sweep ([lindex $rows 0] to [lindex $rows end-1] Hz)"
}

# Errors naming every file of names missing from dir, all at once.
proc ::measure::require_files {dir names} {
    set missing {}
    foreach name $names {
        if {![file isfile [file join $dir $name]]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$dir: [llength $missing] of [llength $names] vector files missing: [join $missing {, }]"
    }
}

# Reads every ac vector first, so a missing file stops before any figure.
proc ::measure::read_ac_vectors {dir} {
    variable settings
    variable loads
    set names {}
    foreach k $settings {
        foreach load $loads {
            lappend names ac_s${k}_${load}.txt
        }
    }
    require_files $dir $names
    set vectors [dict create]
    foreach k $settings {
        foreach load $loads {
            set path [file join $dir ac_s${k}_${load}.txt]
            set rows [read_vector $path]
            check_start_1meg $path $rows
            dict set vectors $k $load $rows
        }
    }
    return $vectors
}

# The ac bench's figures, as an ordered dict name -> value.
proc ::measure::ac_figures {dir} {
    variable settings
    variable loads
    set vectors [read_ac_vectors $dir]
    set bw_all {}
    set peaking_all {}
    set ratio_worst 0.0
    foreach load $loads {
        set bw_load {}
        foreach k $settings {
            set rows [dict get $vectors $k $load]
            set path [file join $dir ac_s${k}_${load}.txt]
            lappend bw_load [bw_3db_hz $path $rows]
            lappend peaking_all [peaking_db $rows]
        }
        set bw_load [lsort -real $bw_load]
        set ratio [expr {[lindex $bw_load end] / [lindex $bw_load 0]}]
        set ratio_worst [expr {max($ratio_worst, $ratio)}]
        lappend bw_all {*}$bw_load
    }
    set z0_high [lindex [dict get $vectors 0 open] 1]
    set z0_low [lindex [dict get $vectors 9 open] 1]
    return [dict create \
        tz_high_dbohm [expr {20.0 * log10($z0_high)}] \
        tz_low_dbohm [expr {20.0 * log10($z0_low)}] \
        bw_min_ghz [expr {[lindex [lsort -real $bw_all] 0] / 1e9}] \
        bw_ratio $ratio_worst \
        peaking_max_db [lindex [lsort -real $peaking_all] end]]
}

# The vectors PREFIX_sK.txt of every setting K, each read at f_hz on a
# log-log scale, in the order of the settings.
proc ::measure::at_each_setting {dir prefix f_hz} {
    variable settings
    set names {}
    foreach k $settings {
        lappend names ${prefix}_s${k}.txt
    }
    require_files $dir $names
    set values {}
    foreach name $names {
        set path [file join $dir $name]
        lappend values [interp_loglog $path [read_vector $path] $f_hz]
    }
    return $values
}

# The noise bench's figure: worst input-referred density at 500 MHz, pA/rtHz.
proc ::measure::noise_figures {dir} {
    variable f_noise_hz
    set densities [at_each_setting $dir noise $f_noise_hz]
    set worst [lindex [lsort -real $densities] end]
    return [dict create in_500meg_max_parthz [expr {$worst * 1e12}]]
}

# ---- predict bench ---------------------------------------------------------

# Reads one wrdata file of a complex vector (frequency, real, imaginary)
# into a flat list {f re im ...}, rising in frequency from 1 MHz.
proc ::measure::read_response {path} {
    set rows [read_rows $path {frequency real imaginary}]
    check_start_1meg $path $rows
    ::response::check $rows $path
    return $rows
}

# w0 (Grad/s) and Q of both settings' simulated responses, as a dict
# setting -> {w0_grad_per_s W q Q}.
proc ::measure::simulated_w0_q {dir} {
    variable predict_settings
    set names {}
    foreach {setting name -} $predict_settings {
        lappend names $name
    }
    require_files $dir $names
    set simulated [dict create]
    foreach {setting name -} $predict_settings {
        set path [file join $dir $name]
        lassign [::response::w0_q [read_response $path] $path] w0_rad_per_s q
        dict set simulated $setting [dict create w0_grad_per_s [expr {$w0_rad_per_s / 1e9}] q $q]
    }
    return $simulated
}

# The corner of this run as woosize predict's options, from signoff's
# environment; every variable missing or empty is named at once.
proc ::measure::predict_corner {} {
    global env
    set missing {}
    set corner {}
    foreach {name option} {SIGNOFF_PROCESS --corner SIGNOFF_RES --res SIGNOFF_VDD --vdd SIGNOFF_TEMP --temp} {
        if {![info exists env($name)] || [string trim $env($name)] eq ""} {
            lappend missing $name
            continue
        }
        lappend corner $option [string trim $env($name)]
    }
    if {[llength $missing] > 0} {
        error "the corner is not in the environment: [join $missing {, }] not set"
    }
    foreach {option name} {--vdd SIGNOFF_VDD --temp SIGNOFF_TEMP} {
        if {![string is double -strict [dict get $corner $option]]} {
            error "$name = '[dict get $corner $option]' is not a number"
        }
    }
    return $corner
}

# The first lines of a text, quoted on one line for a message.
proc ::measure::quote_lines {text {count 4}} {
    set lines [lrange [split [string trim $text] \n] 0 [expr {$count - 1}]]
    if {[llength $lines] == 0 || [string trim $text] eq ""} {
        return "(no output)"
    }
    return "'[join $lines { | }]'"
}

# Runs woosize predict at one setting from the project's root; returns its
# output, or errors quoting what it printed when it exits non-zero.
proc ::measure::run_prediction {corner setting_dbohm} {
    variable root
    set script [file join $root woosize woosize.tcl]
    set what "woosize predict --setting $setting_dbohm"
    if {![file isfile $script]} {
        error "$what: no $script"
    }
    set command [list [info nameofexecutable] $script predict {*}$corner --setting $setting_dbohm]
    set saved [pwd]
    cd $root
    try {
        set status [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $saved
    }
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$what did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        error "$what exited [lindex $code 2], printing [quote_lines $output]"
    }
    set stdout $output
    return $stdout
}

# The model column of w0_grad_per_s and q in one output of woosize predict,
# as a dict {w0_grad_per_s W q Q}; what names the run in messages.
proc ::measure::parse_prediction {text what} {
    set lines [split $text \n]
    set header [lsearch -regexp $lines {^\s*figure\s+letter\s+model\s*$}]
    if {$header < 0} {
        error "$what: no 'figure letter model' header line, output begins [quote_lines $text]"
    }
    set predicted [dict create]
    foreach name {w0_grad_per_s q} {
        set found [lsearch -all -regexp [lrange $lines [expr {$header + 1}] end] "^\\s*$name\\s"]
        if {[llength $found] == 0} {
            error "$what: no $name row below the header, output begins [quote_lines $text]"
        }
        if {[llength $found] > 1} {
            error "$what: [llength $found] $name rows below the header, output begins [quote_lines $text]"
        }
        set line [lindex $lines [expr {$header + 1 + [lindex $found 0]}]]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$what: the $name row has [llength $words] field(s), not figure, letter and model: '[string trim $line]'"
        }
        set model [lindex $words 2]
        if {![is_decimal $model]} {
            error "$what: the model $name '$model' is not a number: '[string trim $line]'"
        }
        if {$model <= 0.0 || $model > 1.7976931348623157e308} {
            error "$what: the model $name $model is not a positive finite number"
        }
        dict set predicted $name [expr {double($model)}]
    }
    return $predicted
}

# 100 |predicted - simulated| / simulated.
proc ::measure::error_pct {simulated predicted name} {
    if {$simulated <= 0.0} {
        error "simulated $name $simulated is not positive"
    }
    return [expr {100.0 * abs($predicted - $simulated) / $simulated}]
}

# The predict bench's figures from the simulated and predicted dicts (each
# setting -> {w0_grad_per_s W q Q}): the worse error of the two settings
# for w0 and for Q, then both sides of each setting for the record.
proc ::measure::prediction_errors {simulated predicted} {
    variable predict_settings
    set w0_err_pct 0.0
    set q_err_pct 0.0
    set record [dict create]
    foreach {setting - -} $predict_settings {
        foreach side [list $simulated $predicted] label {simulated predicted} {
            if {![dict exists $side $setting w0_grad_per_s] || ![dict exists $side $setting q]} {
                error "no $label w0 and Q for the $setting-gain setting"
            }
        }
        set w0_sim [dict get $simulated $setting w0_grad_per_s]
        set w0_model [dict get $predicted $setting w0_grad_per_s]
        set q_sim [dict get $simulated $setting q]
        set q_model [dict get $predicted $setting q]
        set w0_err_pct [expr {max($w0_err_pct, [error_pct $w0_sim $w0_model "w0 ($setting gain)"])}]
        set q_err_pct [expr {max($q_err_pct, [error_pct $q_sim $q_model "Q ($setting gain)"])}]
        dict set record w0_sim_${setting}_grad_per_s $w0_sim
        dict set record w0_model_${setting}_grad_per_s $w0_model
        dict set record q_sim_${setting} $q_sim
        dict set record q_model_${setting} $q_model
    }
    return [dict merge [dict create w0_err_pct $w0_err_pct q_err_pct $q_err_pct] $record]
}

# Vectors first, then the corner, then woosize predict at both settings.
proc ::measure::predict_figures {dir} {
    variable predict_settings
    variable predictor
    set simulated [simulated_w0_q $dir]
    set corner [predict_corner]
    set predicted [dict create]
    foreach {setting - setting_dbohm} $predict_settings {
        set text [{*}$predictor $corner $setting_dbohm]
        dict set predicted $setting [parse_prediction $text "woosize predict --setting $setting_dbohm"]
    }
    return [prediction_errors $simulated $predicted]
}

# ---- core rail benches -------------------------------------------------------

# Reads the one row that a deck writes from an .op (its index column, then
# one value a name) into a dict name -> value.
proc ::measure::read_op_row {path names} {
    set count [expr {[llength $names] + 1}]
    set rows [read_rows $path [list index {*}$names] 0 index]
    if {[llength $rows] != $count} {
        error "$path: [expr {[llength $rows] / $count}] rows, exactly one .op row expected"
    }
    set values [dict create]
    foreach name $names value [lrange $rows 1 end] {
        dict set values $name $value
    }
    return $values
}

# Reads a transient's wrdata file (time, then one vector a column) into a
# dict name -> list of values, with the times under time_s.
proc ::measure::read_waveform {path names} {
    set columns [list time_s {*}$names]
    set count [llength $columns]
    set rows [read_rows $path $columns 0 time]
    if {[llength $rows] < 2 * $count} {
        error "$path: [expr {[llength $rows] / $count}] row(s), at least 2 needed"
    }
    set waveform [dict create]
    for {set i 0} {$i < [llength $rows]} {incr i $count} {
        foreach name $columns value [lrange $rows $i [expr {$i + $count - 1}]] {
            dict lappend waveform $name $value
        }
    }
    return $waveform
}

# The railop bench's figures from the .op at the high-gain setting.
proc ::measure::railop_figures {dir} {
    require_files $dir {railop.txt}
    set path [file join $dir railop.txt]
    set op [read_op_row $path {vdd_v vcore_v iref_a}]
    set vdd_v [dict get $op vdd_v]
    if {$vdd_v <= 0.0} {
        error "$path: VDD $vdd_v V in the .op is not positive"
    }
    set vcore_v [dict get $op vcore_v]
    return [dict create \
        drop_mv [expr {1000.0 * ($vdd_v - $vcore_v)}] \
        vcore_v $vcore_v \
        iref_ua [expr {1e6 * [dict get $op iref_a]}]]
}

# The time from which a waveform stays within target +- band: linear between
# the last sample outside and the next one, the first sample's time when
# none is outside, and the last sample's (the run's end) when that one is.
proc ::measure::settle_time_s {times values target band} {
    set last_out -1
    set i 0
    foreach value $values {
        if {abs($value - $target) > $band} {
            set last_out $i
        }
        incr i
    }
    if {$last_out < 0} {
        return [lindex $times 0]
    }
    if {$last_out == [llength $values] - 1} {
        return [lindex $times end]
    }
    set t_out [lindex $times $last_out]
    set v_out [lindex $values $last_out]
    set t_in [lindex $times $last_out+1]
    set v_in [lindex $values $last_out+1]
    set edge [expr {$v_out > $target ? $target + $band : $target - $band}]
    return [expr {$t_out + ($edge - $v_out) / ($v_in - $v_out) * ($t_in - $t_out)}]
}

# When VCORE, OUT and the reference current of one startup run (a wrdata
# file of time, VCORE, OUT and the reference current) have settled about
# their .op values op: a list of the three times in us.
proc ::measure::settle_times_us {path op} {
    variable settle_band_v
    variable settle_band_fraction
    variable startup_end_s
    set names {vcore_v out_v iref_a}
    set waveform [read_waveform $path $names]
    set times [dict get $waveform time_s]
    if {[lindex $times end] < $startup_end_s * (1.0 - 1e-9)} {
        error "$path: the run ends at [format %.6g [expr {1e6 * [lindex $times end]}]] us, short of [format %.6g [expr {1e6 * $startup_end_s}]] us"
    }
    set bands [list $settle_band_v $settle_band_v [expr {$settle_band_fraction * [dict get $op iref_a]}]]
    set settle_us {}
    foreach name $names band $bands {
        lappend settle_us [expr {1e6 * [settle_time_s $times [dict get $waveform $name] [dict get $op $name] $band]}]
    }
    return $settle_us
}

# The startup bench's figures: when VCORE, OUT and the reference current
# have settled about their .op values, and the latest of the three, after
# the VDD ramp (startup.txt) and after the release of the zero-current
# state held at full VDD (startup_held.txt).
proc ::measure::startup_figures {dir} {
    require_files $dir {startup.txt startup_held.txt startup_op.txt}
    set op_path [file join $dir startup_op.txt]
    set op [read_op_row $op_path {vcore_v out_v iref_a}]
    set iref_op_a [dict get $op iref_a]
    if {$iref_op_a <= 0.0} {
        error "$op_path: reference current $iref_op_a A in the .op is not positive, so it has no band"
    }
    set figures [dict create]
    foreach {file prefix} {startup.txt settle startup_held.txt held_settle} {
        set settle_us [settle_times_us [file join $dir $file] $op]
        lassign $settle_us vcore_us out_us iref_us
        dict set figures ${prefix}_us [tcl::mathfunc::max {*}$settle_us]
        dict set figures ${prefix}_vcore_us $vcore_us
        dict set figures ${prefix}_out_us $out_us
        dict set figures ${prefix}_iref_us $iref_us
    }
    return $figures
}

# VCORE's largest swing past its final value over its largest deviation
# from its first value, in percent, over one edge's samples. Only what
# follows VCORE's first swing away (the first to reach half of the largest
# deviation, up to its peak) counts, once VCORE has come back through its
# final value. That swing is the step's own effect, the dip of a regulated
# rail before its loop catches up or the droop of a saturated one, and
# counting it would read every regulated rail near 100 %. An oscillation
# that grows reads 100 %.
proc ::measure::ring_pct {values what} {
    set v_start [lindex $values 0]
    set v_final [lindex $values end]
    set deviation_v 0.0
    foreach v $values {
        set deviation_v [expr {max($deviation_v, abs($v - $v_start))}]
    }
    if {$deviation_v == 0.0} {
        error "$what: VCORE does not move"
    }

    # the first swing away, to its peak
    set count [llength $values]
    set peak 0
    while {abs([lindex $values $peak] - $v_start) < $deviation_v / 2.0} {
        incr peak
    }
    while {$peak + 1 < $count
           && abs([lindex $values $peak+1] - $v_start) >= abs([lindex $values $peak] - $v_start)} {
        incr peak
    }

    set side_v [expr {[lindex $values $peak] - $v_final}]
    set crossed 0
    set swing_v 0.0
    foreach v [lrange $values $peak+1 end] {
        if {!$crossed && ($v - $v_final) * $side_v <= 0.0} {
            set crossed 1
        }
        if {$crossed} {
            set swing_v [expr {max($swing_v, abs($v - $v_final))}]
        }
    }
    return [expr {100.0 * $swing_v / $deviation_v}]
}

# The loadstep bench's figures. The edges are found from the load current:
# each edge's samples run from the last one before the current leaves its
# level to the last one before the next edge (or the run's end).
proc ::measure::loadstep_figures {dir} {
    require_files $dir {loadstep.txt}
    set path [file join $dir loadstep.txt]
    set waveform [read_waveform $path {vcore_v iload_a}]
    set vcore [dict get $waveform vcore_v]
    set iload [dict get $waveform iload_a]

    set i_base_a [lindex $iload 0]
    set i_top_a [tcl::mathfunc::max {*}$iload]
    set i_step_a [expr {$i_top_a - $i_base_a}]
    if {$i_step_a <= 0.0} {
        error "$path: the load current never rises above its first value $i_base_a A"
    }
    set i_half_a [expr {$i_base_a + $i_step_a / 2.0}]
    set i_near_a [expr {0.01 * $i_step_a}]

    # the up edge: last sample at the base level before the current's half
    set count [llength $iload]
    set up -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $iload $i] >= $i_half_a} {
            set up $i
            break
        }
    }
    set up_start 0
    for {set i 0} {$i < $up} {incr i} {
        if {[lindex $iload $i] <= $i_base_a + $i_near_a} {
            set up_start $i
        }
    }

    # the down edge: last sample at the top level before it falls through half
    set down -1
    for {set i $up} {$i < $count} {incr i} {
        if {[lindex $iload $i] < $i_half_a} {
            set down $i
            break
        }
    }
    if {$down < 0} {
        error "$path: the load current never falls back from [format %.6g $i_top_a] A"
    }
    set down_start $up
    for {set i $up} {$i < $down} {incr i} {
        if {[lindex $iload $i] >= $i_top_a - $i_near_a} {
            set down_start $i
        }
    }
    if {abs([lindex $iload end] - $i_base_a) > $i_near_a} {
        error "$path: the load current ends at [format %.6g [lindex $iload end]] A, not back at its first value $i_base_a A"
    }

    set ring_up [ring_pct [lrange $vcore $up_start $down_start] "$path: up edge"]
    set ring_down [ring_pct [lrange $vcore $down_start end] "$path: down edge"]
    return [dict create \
        ring_pct [expr {max($ring_up, $ring_down)}] \
        ring_up_pct $ring_up \
        ring_down_pct $ring_down]
}

# ---- psrr bench ----------------------------------------------------------------

# The psrr bench's figure: -20 log10 |v_out / v_dd| at 100 MHz, least over
# the settings.
proc ::measure::psrr_figures {dir} {
    variable f_psrr_hz
    set psrr_db {}
    foreach ratio [at_each_setting $dir psrr $f_psrr_hz] {
        lappend psrr_db [expr {-20.0 * log10($ratio)}]
    }
    return [dict create psrr_100meg_db [tcl::mathfunc::min {*}$psrr_db]]
}

# ---- prbs bench ----------------------------------------------------------------

# One transient record {times values} of v(out).
proc ::measure::read_record {path} {
    set rows [read_rows $path {time value} 0 time]
    set times {}
    set values {}
    foreach {t v} $rows {
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# The prbs bench's figures: the eye of each setting's noiseless run, the
# crossing spread of its run with noise about the noiseless mid level, and
# the worse of the two settings. Each setting's eye is written to
# eye_sN.txt for the plots.
proc ::measure::prbs_figures {dir} {
    variable prbs_settle_bits
    variable prbs_measured_bits
    variable prbs_settings
    set names {}
    foreach {name setting} $prbs_settings {
        lappend names prbs_s${setting}_clean.txt prbs_s${setting}_noise.txt
    }
    require_files $dir $names
    set bits [::prbs::bits]
    set bit_s $::prbs::bit_s
    set first $prbs_settle_bits
    set count $prbs_measured_bits
    set figures [dict create]
    set eye_pct {}
    set jitter_ps {}
    set traces {}
    foreach {name setting} $prbs_settings {
        set path [file join $dir prbs_s${setting}_clean.txt]
        lassign [read_record $path] times values
        if {[catch {
            set eye [::eye::opening $times $values $bits $bit_s 0.0 $first $count]
            set mid_v [expr {0.5 * ([dict get $eye level_one] + [dict get $eye level_zero])}]
            set window [list [expr {$first * $bit_s}] [expr {($first + $count) * $bit_s}]]
            set ddj_s [::eye::spread [::eye::crossings $times $values $mid_v {*}$window] $bit_s 0.0]
            lappend traces $setting [::eye::trace_text $times $values $bit_s 0.0 $first $count]
        } message]} {
            error "$path: $message"
        }
        set path [file join $dir prbs_s${setting}_noise.txt]
        lassign [read_record $path] times values
        if {[catch {
            set spread_s [::eye::spread [::eye::crossings $times $values $mid_v {*}$window] $bit_s 0.0]
        } message]} {
            error "$path: $message"
        }
        set opening_pct [expr {100.0 * [dict get $eye opening]}]
        lappend eye_pct $opening_pct
        lappend jitter_ps [expr {$spread_s * 1e12}]
        dict set figures eye_${name}_pct $opening_pct
        dict set figures jitter_${name}_ps [expr {$spread_s * 1e12}]
        dict set figures ddj_${name}_ps [expr {$ddj_s * 1e12}]
        dict set figures swing_${name}_mv [expr {1e3 * abs([dict get $eye swing])}]
        dict set figures phase_${name}_ps [expr {1e12 * [dict get $eye phase_s]}]
    }
    foreach {setting text} $traces {
        set path [file join $dir eye_s$setting.txt]
        set chan [open $path.new w]
        puts $chan "# the eye of prbs_s${setting}_clean.txt, two bits a trace from each bit of the window, written by woosize/lib/measure.tcl prbs"
        puts $chan "# t_ps v_out_v"
        puts -nonewline $chan $text
        close $chan
        file rename -force $path.new $path
    }
    return [dict merge [dict create \
        eye_opening_pct [tcl::mathfunc::min {*}$eye_pct] \
        jitter_ps [tcl::mathfunc::max {*}$jitter_ps]] $figures]
}

# `name = value` lines, one a figure.
proc ::measure::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# Which folder holds the vectors: the argument, else SIGNOFF_DIR, else here.
proc ::measure::vector_dir {args_left} {
    global env
    if {[llength $args_left] == 1} {
        set dir [lindex $args_left 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [pwd]
    }
    if {![file isdirectory $dir]} {
        error "$dir: no such folder"
    }
    return $dir
}

# Command line: returns the exit code; figures go to stdout only on success.
proc ::measure::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh measure.tcl BENCH \[DIR\]   (BENCH: ac | noise | predict | railop | startup | loadstep | psrr | prbs)"
        return 2
    }
    set bench [lindex $argv 0]
    if {[catch {
        set dir [vector_dir [lrange $argv 1 end]]
        switch -exact -- $bench {
            ac {set figures [ac_figures $dir]}
            noise {set figures [noise_figures $dir]}
            predict {set figures [predict_figures $dir]}
            railop {set figures [railop_figures $dir]}
            startup {set figures [startup_figures $dir]}
            loadstep {set figures [loadstep_figures $dir]}
            psrr {set figures [psrr_figures $dir]}
            prbs {set figures [prbs_figures $dir]}
            default {error "unknown bench '$bench' (ac | noise | predict | railop | startup | loadstep | psrr | prbs)"}
        }
    } message]} {
        puts stderr "measure.tcl: $bench: $message"
        return 1
    }
    puts [format_figures $figures]
    return 0
}

# Run only as a script; a test that sources this file gets the procs alone.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::measure::main $::argv]
}
