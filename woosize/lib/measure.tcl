# Bench figures from the vectors of the ac, noise and predict benches, as
# `name = value` lines: tclsh woosize/lib/measure.tcl BENCH [DIR], where DIR
# defaults to $SIGNOFF_DIR. Any bad or missing input is an error with a
# non-zero exit, and nothing is printed until every figure is computed.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] response.tcl]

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
}

# A plain decimal number as wrdata prints it; rejects nan, inf and hex.
proc ::measure::is_decimal {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Reads one wrdata file into a flat list {f x ... f x ...}, one number for
# each of columns (frequency first), every number finite and the frequency
# positive and rising. With positive_value, the second column must be above
# zero too.
proc ::measure::read_rows {path columns {positive_value 0}} {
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
    set count_word [lindex {zero one two three four} $count]
    set rows {}
    set line_no 0
    set f_prev ""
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
        set f [lindex $numbers 0]
        if {$f <= 0.0} {
            error "$path:$line_no: frequency $f Hz is not positive"
        }
        set v [lindex $numbers 1]
        if {$positive_value && $v <= 0.0} {
            error "$path:$line_no: value $v is not positive (no dB or log of it)"
        }
        if {$f_prev ne "" && $f <= $f_prev} {
            error "$path:$line_no: frequency $f Hz does not increase (previous $f_prev Hz)"
        }
        set f_prev $f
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

# The noise bench's figure: worst input-referred density at 500 MHz, pA/rtHz.
proc ::measure::noise_figures {dir} {
    variable settings
    variable f_noise_hz
    set names {}
    foreach k $settings {
        lappend names noise_s${k}.txt
    }
    require_files $dir $names
    set densities {}
    foreach k $settings {
        set path [file join $dir noise_s${k}.txt]
        lappend densities [interp_loglog $path [read_vector $path] $f_noise_hz]
    }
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
        puts stderr "usage: tclsh measure.tcl BENCH \[DIR\]   (BENCH: ac | noise | predict)"
        return 2
    }
    set bench [lindex $argv 0]
    if {[catch {
        set dir [vector_dir [lrange $argv 1 end]]
        switch -exact -- $bench {
            ac {set figures [ac_figures $dir]}
            noise {set figures [noise_figures $dir]}
            predict {set figures [predict_figures $dir]}
            default {error "unknown bench '$bench' (ac | noise | predict)"}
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
