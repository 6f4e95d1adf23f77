# predict_bench.test: the predict mode of woosize/lib/measure.tcl, on
# second-order responses computed here and on the prediction texts of
# tests/cases/predict. The real woosize predict is never called.

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set measure_script [file join [file dirname $here] woosize lib measure.tcl]
set cases_dir [file join $here cases predict]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1.0)}]
set signoff_names {SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_VDD SIGNOFF_TEMP}

set temp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set temp_dir [file join $temp_base woosize_predict_[pid]_[clock microseconds]]
file mkdir $temp_dir

source $measure_script

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# The response of an inverting second-order low-pass of gain r_ohm, in
# wrdata's rows, on the deck's grid (1 MHz to 20 GHz, 100 points a decade).
proc second_order_text {r_ohm f0_hz q} {
    set w0 [expr {2.0 * $::pi * $f0_hz}]
    set lines {}
    for {set i 0} {$i <= 430} {incr i} {
        set f [expr {1e6 * 10.0 ** ($i / 100.0)}]
        set w [expr {2.0 * $::pi * $f}]
        # H = -r w0^2 / (w0^2 - w^2 + j w w0 / q)
        set den_re [expr {$w0 * $w0 - $w * $w}]
        set den_im [expr {$w * $w0 / $q}]
        set den_squared [expr {$den_re * $den_re + $den_im * $den_im}]
        set re [expr {-$r_ohm * $w0 * $w0 * $den_re / $den_squared}]
        set im [expr {$r_ohm * $w0 * $w0 * $den_im / $den_squared}]
        lappend lines [format " %.8e %.8e %.8e " $f $re $im]
    }
    return "[join $lines \n]\n"
}

# A folder of both vector files; high and low are {r_ohm f0_hz q}.
proc vector_case {name high low} {
    set dir [file join $::temp_dir $name]
    file mkdir $dir
    write_text [file join $dir predict_high.txt] [second_order_text {*}$high]
    write_text [file join $dir predict_low.txt] [second_order_text {*}$low]
    return $dir
}

# Replaces line line_no (from 1) of a file with text.
proc damage_line {path line_no text} {
    set lines [split [read_text $path] \n]
    write_text $path [join [lreplace $lines $line_no-1 $line_no-1 $text] \n]
}

# |a/b - 1| within tol, else the two values.
proc within {a b tol} {
    if {abs($a / $b - 1.0) <= $tol} {
        return ok
    }
    return "$a vs $b"
}

# Sets the SIGNOFF_ variables of the tt corner, less those named in absent.
proc set_corner {{absent {}}} {
    foreach {name value} {SIGNOFF_PROCESS tt SIGNOFF_RES typ SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27} {
        if {$name in $absent} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
}

proc clear_corner {} {
    foreach name $::signoff_names {
        unset -nocomplain ::env($name)
    }
}

# Runs measure.tcl predict in its own tclsh; returns {exit_code stdout stderr}.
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
    return [list $code [read_text $out_file] [read_text $err_file]]
}

# A run that must fail: the exit, anything on stdout, and whether stderr
# matches the pattern.
proc failure_of {dir pattern} {
    lassign [run_measure predict $dir] code stdout stderr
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

# Stands in for woosize predict: the text of a case file at either setting.
proc predict_from_file {name corner setting_dbohm} {
    read_text [file join $::cases_dir $name]
}

# Stands in for woosize predict: w0 and Q given for each setting.
proc predict_from_figures {figures corner setting_dbohm} {
    lassign [dict get $figures $setting_dbohm] w0_grad_per_s q
    format "figure letter model\nw0_grad_per_s - %.6g\nq - %.6g\n" $w0_grad_per_s $q
}

# Simulated or predicted figures of both settings.
proc figures {w0_high q_high w0_low q_low} {
    dict create high [dict create w0_grad_per_s $w0_high q $q_high] \
        low [dict create w0_grad_per_s $w0_low q $q_low]
}

# The printed lines of prediction_errors whose names are listed.
proc printed {simulated predicted names} {
    set lines {}
    foreach line [split [::measure::format_figures [::measure::prediction_errors $simulated $predicted]] \n] {
        if {[lindex $line 0] in $names} {
            lappend lines $line
        }
    }
    return $lines
}

clear_corner
set good_dir [vector_case good {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]

# ---- the worse of the two settings ---------------------------------------

test predict-worse-w0-high {w0: the high setting is worse (20 % over 10 %)} {
    printed [figures 10 1 10 1] [figures 12 1 11 1] {w0_err_pct q_err_pct}
} {{w0_err_pct = 20} {q_err_pct = 0}}

test predict-worse-w0-low {w0: the low setting is worse (20 % over 10 %)} {
    printed [figures 10 1 10 1] [figures 11 1 12 1] {w0_err_pct q_err_pct}
} {{w0_err_pct = 20} {q_err_pct = 0}}

test predict-worse-q-high {Q: the high setting is worse (15 % over 5 %)} {
    printed [figures 10 2 10 2] [figures 10 1.7 10 2.1] {w0_err_pct q_err_pct}
} {{w0_err_pct = 0} {q_err_pct = 15}}

test predict-worse-q-low {Q: the low setting is worse (15 % over 5 %)} {
    printed [figures 10 2 10 2] [figures 10 2.1 10 1.7] {w0_err_pct q_err_pct}
} {{w0_err_pct = 0} {q_err_pct = 15}}

test predict-record {each setting's simulated and model figures are printed after the errors} {
    dict keys [::measure::prediction_errors [figures 4 1.2 5 1.0] [figures 4.4 1.1 5.5 0.9]]
} {w0_err_pct q_err_pct w0_sim_high_grad_per_s w0_model_high_grad_per_s q_sim_high q_model_high w0_sim_low_grad_per_s w0_model_low_grad_per_s q_sim_low q_model_low}

# ---- just past and just inside the 20 % of the stretch rows ---------------

test predict-limit-w0-past {w0 predicted 20.1 % high is printed as 20.1} {
    printed [figures 10 1 10 1] [figures 12.01 1 10 1] w0_err_pct
} {{w0_err_pct = 20.1}}

test predict-limit-w0-inside {w0 predicted 19.9 % low is printed as 19.9} {
    printed [figures 10 1 10 1] [figures 10 1 8.01 1] w0_err_pct
} {{w0_err_pct = 19.9}}

test predict-limit-q-past {Q predicted 20.1 % low is printed as 20.1} {
    printed [figures 10 1 10 1] [figures 10 0.799 10 1] q_err_pct
} {{q_err_pct = 20.1}}

test predict-limit-q-inside {Q predicted 19.9 % high is printed as 19.9} {
    printed [figures 10 1 10 1] [figures 10 1 10 1.199] q_err_pct
} {{q_err_pct = 19.9}}

# ---- w0 and Q of a second-order response, through the vector files --------

foreach q {0.5 1.5} {
    test predict-second-order-q$q "an inverting second-order response of Q = $q: w0 and Q within 0.5 %" {
        set f0_hz 1.1e9
        set dir [vector_case second_order_q$q [list 1333.0 $f0_hz $q] [list 473.0 $f0_hz $q]]
        set simulated [::measure::simulated_w0_q $dir]
        set w0_grad_per_s [expr {2.0 * $pi * $f0_hz / 1e9}]
        set verdicts {}
        foreach setting {high low} {
            lappend verdicts [within [dict get $simulated $setting w0_grad_per_s] $w0_grad_per_s 0.005] \
                [within [dict get $simulated $setting q] $q 0.005]
        }
        set verdicts
    } {ok ok ok ok}
}

test predict-first-row {a sweep that starts 1 % above 1 MHz fails} {
    set dir [vector_case first_row {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]
    damage_line [file join $dir predict_low.txt] 1 " 1.01000000e+06 -4.73000000e+02 1.00000000e-01 "
    failure_of $dir {predict_low\.txt:1: sweep starts at 1010000\.0 Hz, not at 1 MHz}
} {exit=non-zero message=ok}

# ---- the whole bench, with a stand-in for woosize predict ------------------

test predict-bench {vectors, corner and prediction give every figure, in order} -setup {
    set_corner
    set ::measure::predictor [list predict_from_figures {62.5 {4.4 1.1} 53.5 {5.0 1.2}}]
} -body {
    ::measure::main [list predict $good_dir]
} -cleanup {
    clear_corner
    set ::measure::predictor ::measure::run_prediction
} -match regexp -result {^0$} -output {^w0_err_pct = [0-9.e+-]+
q_err_pct = [0-9.e+-]+
w0_sim_high_grad_per_s = [0-9.e+-]+
w0_model_high_grad_per_s = 4\.4
q_sim_high = [0-9.e+-]+
q_model_high = 1\.1
w0_sim_low_grad_per_s = [0-9.e+-]+
w0_model_low_grad_per_s = 5
q_sim_low = [0-9.e+-]+
q_model_low = 1\.2
$}

test predict-bench-errors {the worse errors are the low setting's, within 0.5 points of the exact ones} -setup {
    set_corner
    set ::measure::predictor [list predict_from_figures {62.5 {4.4 1.1} 53.5 {5.0 1.2}}]
} -body {
    set figures [::measure::predict_figures $good_dir]
    # the good case: w0 2 pi 0.7 and 2 pi 0.85 Grad/s, Q 1.2 and 1.0
    set w0_err_pct [expr {100.0 * abs(5.0 - 2.0 * $pi * 0.85) / (2.0 * $pi * 0.85)}]
    set q_err_pct [expr {100.0 * abs(1.2 - 1.0) / 1.0}]
    list [expr {abs([dict get $figures w0_err_pct] - $w0_err_pct) < 0.5}] \
        [expr {abs([dict get $figures q_err_pct] - $q_err_pct) < 0.5}]
} -cleanup {
    clear_corner
    set ::measure::predictor ::measure::run_prediction
} -result {1 1}

# ---- woosize predict as a process, played by tests/cases/predict ----------

set fake_root [file join $temp_dir fake_root]
file mkdir [file join $fake_root woosize]
file copy [file join $cases_dir fake_woosize.tcl] [file join $fake_root woosize woosize.tcl]

test predict-run-root {woosize predict runs in the project's root with the corner's options} -setup {
    set saved_root $::measure::root
    set ::measure::root $fake_root
} -body {
    set text [::measure::run_prediction {--corner ss --res wcs --vdd 1.08 --temp -40} 53.5]
    list [expr {"folder = [file normalize $fake_root]" in [split $text \n]}] \
        [expr {"arguments = predict --corner ss --res wcs --vdd 1.08 --temp -40 --setting 53.5" in [split $text \n]}] \
        [::measure::parse_prediction $text fake]
} -cleanup {
    set ::measure::root $saved_root
} -result {1 1 {w0_grad_per_s 5.0 q 1.25}}

test predict-run-exit {a non-zero exit of woosize predict fails, quoting what it printed} -setup {
    set saved_root $::measure::root
    set ::measure::root $fake_root
} -body {
    catch {::measure::run_prediction {--corner tt --res typ --vdd 1.2 --temp 27} 99} message
    set message
} -cleanup {
    set ::measure::root $saved_root
} -match glob -result {woosize predict --setting 99 exited 3, printing 'folder = */fake_root | arguments = predict --corner tt --res typ --vdd 1.2 --temp 27 --setting 99 | woosize predict: setting 99 dBOhm is outside the servo's range'}

test predict-run-missing {a missing woosize.tcl fails} -setup {
    set saved_root $::measure::root
    set ::measure::root [file join $temp_dir no_root]
} -body {
    list [catch {::measure::run_prediction {--corner tt} 62.5} message] \
        [string match "*no [file join $temp_dir no_root woosize woosize.tcl]" $message]
} -cleanup {
    set ::measure::root $saved_root
} -result {1 1}

# ---- what must fail: non-zero exit, nothing on stdout, a clear message -----

test predict-fail-missing-vector {a missing predict_low.txt fails} {
    set dir [vector_case missing_vector {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]
    file delete [file join $dir predict_low.txt]
    failure_of $dir {1 of 2 vector files missing: predict_low\.txt}
} {exit=non-zero message=ok}

test predict-fail-garbled-number {a word in place of a number fails, naming file and line} {
    set dir [vector_case garbled_number {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]
    damage_line [file join $dir predict_high.txt] 10 " 1.23026877e+06 abc 2.1e+00 "
    failure_of $dir {predict_high\.txt:10: not a number 'abc'}
} {exit=non-zero message=ok}

test predict-fail-two-columns {a row of two numbers (a magnitude file) fails} {
    set dir [vector_case two_columns {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]
    damage_line [file join $dir predict_low.txt] 200 " 1.00000000e+08 4.73000000e+02 "
    failure_of $dir {predict_low\.txt:200: expected three numbers}
} {exit=non-zero message=ok}

test predict-fail-short-sweep {a sweep cut before the phase turns by 90 degrees fails} {
    set dir [vector_case short_sweep {1333.0 0.7e9 1.2} {473.0 0.85e9 1.0}]
    set lines [split [read_text [file join $dir predict_high.txt]] \n]
    write_text [file join $dir predict_high.txt] "[join [lrange $lines 0 200] \n]\n"
    failure_of $dir {predict_high\.txt: the phase never turns by 90 degrees}
} {exit=non-zero message=ok}

foreach name $signoff_names {
    test predict-fail-env-$name "a missing $name fails, naming it" -setup {
        set_corner [list $name]
    } -body {
        failure_of $good_dir "the corner is not in the environment: $name not set"
    } -cleanup {
        clear_corner
    } -result {exit=non-zero message=ok}
}

test predict-fail-env-vdd {a SIGNOFF_VDD that is not a number fails} -setup {
    set_corner
    set ::env(SIGNOFF_VDD) 1.2V
} -body {
    failure_of $good_dir {SIGNOFF_VDD = '1\.2V' is not a number}
} -cleanup {
    clear_corner
} -result {exit=non-zero message=ok}

set garbled {
    no_header   prediction_no_header.txt   {no 'figure letter model' header line, output begins 'woosize predict: corner tt}
    no_q        prediction_no_q.txt        {no q row below the header, output begins 'woosize predict: corner tt}
    non_number  prediction_non_number.txt  {the model q '1\.25e' is not a number}
    no_model    prediction_no_model.txt    {the model w0_grad_per_s '-' is not a number}
}
foreach {name file pattern} $garbled {
    test predict-parse-$name "parse_prediction of $file fails" -body {
        catch {::measure::parse_prediction [read_text [file join $cases_dir $file]] "woosize predict --setting 62.5"} message
        regexp -- "^woosize predict --setting 62\\.5: $pattern" $message
    } -result 1

    test predict-fail-$name "the bench fails on $file and prints no figure" -setup {
        set_corner
        set ::measure::predictor [list predict_from_file $file]
    } -body {
        ::measure::main [list predict $good_dir]
    } -cleanup {
        clear_corner
        set ::measure::predictor ::measure::run_prediction
    } -match regexp -result {^1$} -output {^$} -errorOutput "^measure\\.tcl: predict: woosize predict --setting 62\\.5: $pattern"
}

test predict-parse-good {parse_prediction reads the model column} {
    ::measure::parse_prediction [read_text [file join $cases_dir prediction_good.txt]] good
} {w0_grad_per_s 5.0 q 1.25}

test predict-parse-empty {an empty prediction fails and says so} {
    catch {::measure::parse_prediction "" "woosize predict --setting 53.5"} message
    set message
} {woosize predict --setting 53.5: no 'figure letter model' header line, output begins (no output)}

test predict-fail-zero-simulated {a simulated w0 of zero fails rather than dividing by it} {
    catch {::measure::prediction_errors [figures 0 1 10 1] [figures 10 1 10 1]} message
    set message
} {simulated w0 (high gain) 0 is not positive}

file delete -force $temp_dir
cleanupTests
