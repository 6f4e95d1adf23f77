# Tests of the triode relation of woosize/lib/triode.tcl

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {tables triode} {
    source [file join $root woosize lib $library.tcl]
}
set tables_dir [expr {[info exists ::env(WOOSIZE_TABLES)] ? $::env(WOOSIZE_TABLES) : [file join $root build tables]}]
set cases_dir [file join $here cases triode]
set line_case sg13_lv_nmos_tt_27c_l0.5_fw5.triode.csv
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_triode_[pid]_[clock microseconds]]
file mkdir $scratch

proc require_tables {} {
    if {![file isfile [file join $::tables_dir index.txt]]} {
        error "$::tables_dir holds no tables; run make tables"
    }
}

# |a/b - 1| within 1e-9, else the two values.
proc within {a b} {
    if {abs($a / double($b) - 1.0) <= 1e-9} {
        return ok
    }
    return "$a vs $b"
}

# R_on W of one row of a table file, read from its text and not through the
# table reader.
proc file_r_on_w {path vgs_v vsb_v} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] == 5 && [string is double -strict [lindex $fields 0]]
                && abs([lindex $fields 0] - $vgs_v) < 1e-9 && abs([lindex $fields 1] - $vsb_v) < 1e-9} {
            return [lindex $fields 3]
        }
    }
    error "$path has no row at V_GS = $vgs_v V, V_SB = $vsb_v V"
}

# A copy of the line case in its own folder, with each old text of edits
# replaced by its new one. Every edit must hit exactly once.
proc damaged_copy {tag edits} {
    set chan [open [file join $::cases_dir $::line_case] r]
    set text [read $chan]
    close $chan
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0 || [string last $old $text] != $at} {
            return -code error "damaged_copy $tag: '$old' is not in the case exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    set dir [file join $::scratch $tag]
    file mkdir $dir
    set chan [open [file join $dir $::line_case] w]
    puts -nonewline $chan $text
    close $chan
    set chan [open [file join $dir index.txt] w]
    puts $chan "# a damaged copy\n$::line_case"
    close $chan
    return $dir
}

# Errors in % of a fit against the table at each V_GS of a list.
proc fit_errors_pct {fit dir corner temp_c vsb_v vgs_list} {
    set errors {}
    foreach vgs_v $vgs_list {
        set r_table [dict get [::tables::query $dir triode sg13_lv_nmos $corner $temp_c 0.5 5 \
            [dict create vgs_v $vgs_v vsb_v $vsb_v]] r_on_w_ohm_um]
        set r_fit [expr {0.5 / ([dict get $fit mu_cox_a_per_v2] * ($vgs_v - [dict get $fit vt_fit_v]))}]
        lappend errors [expr {100.0 * abs($r_fit - $r_table) / $r_table}]
    }
    return $errors
}

proc woosize_run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root woosize woosize.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ---- the line case ----------------------------------------------------------
# tests/cases/triode at tt, 27 C, L = 0.5 um: V_GS 0 to 1.2 V by 0.1 V, and
# above V_t + 0.15 V R_on W = L / (mu C_ox (V_GS - V_t)) exactly. Below it
# each row is three times the one above, off the line. V_SB, V_t, mu C_ox:
# 0 V, 0.33 V, 2e-4; 0.3 V, 0.43 V, 1.5e-4; 0.6 V, 0.83 V, 1.2e-4 (three
# points); 0.9 V, 0.93 V, 1e-4 (two points).

foreach {vsb_v vt_v mu_cox window_low_v points} {
    0   0.33 2e-4   0.5 8
    0.3 0.43 1.5e-4 0.6 7
    0.6 0.83 1.2e-4 1.0 3
} {
    test triode-line-$vsb_v "a line at V_SB = $vsb_v V gives back mu C_ox and V_t" -body {
        set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 $vsb_v]
        list [within [dict get $fit mu_cox_a_per_v2] $mu_cox] [within [dict get $fit vt_fit_v] $vt_v] \
            [within [dict get $fit vt_table_v] $vt_v] [within [dict get $fit window_low_v] $window_low_v] \
            [within [dict get $fit window_high_v] 1.2] [dict get $fit points] \
            [expr {[dict get $fit worst_error_pct] < 1e-9}]
    } -result [list ok ok ok ok ok $points 1]
}

test triode-too-few {two points in the window, one short of the three needed, fail} -body {
    ::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0.9
} -returnCodes error -result {fit: 2 points of sg13_lv_nmos at tt, 27 C, L = 0.5 um, V_SB = 0.9 V have V_GS - V_t of at least 0.15 V up to V_GS = 1.32 V, and the fit needs 3}

test triode-vsb-between {between grid points of V_SB the window follows the interpolated V_t} -body {
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0.15]
    list [within [dict get $fit vt_table_v] 0.38] [within [dict get $fit window_low_v] 0.6] [dict get $fit points]
} -result {ok ok 7}

test triode-margin-1 {a margin just below 0.17 V keeps V_GS = 0.5 V in the window} -body {
    set ::triode::window_margin_v 0.169
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    list [dict get $fit window_low_v] [dict get $fit points]
} -cleanup {
    set ::triode::window_margin_v 0.15
} -result {0.5 8}

test triode-margin-2 {a margin just above 0.17 V drops V_GS = 0.5 V} -body {
    set ::triode::window_margin_v 0.171
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    list [dict get $fit window_low_v] [dict get $fit points]
} -cleanup {
    set ::triode::window_margin_v 0.15
} -result {0.6 7}

test triode-top-1 {a V_GS cap at a grid point keeps that point} -body {
    set ::triode::vgs_max_v 1.1
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    list [dict get $fit window_high_v] [dict get $fit points]
} -cleanup {
    set ::triode::vgs_max_v 1.32
} -result {1.1 7}

test triode-top-2 {a V_GS cap just below a grid point drops it} -body {
    set ::triode::vgs_max_v 1.099
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    list [dict get $fit window_high_v] [dict get $fit points]
} -cleanup {
    set ::triode::vgs_max_v 1.32
} -result {1 6}

# ---- the worst error, wherever it lies ------------------------------------------
# The -40 C case holds the 27 C line at V_SB = 0 at both its V_SB, with
# R_on W 1.1 times the line's at V_GS = 0.5 V (the window's first point) at
# V_SB = 0, and twice the line's at 1.2 V (its last) at V_SB = 0.3 V. A
# smaller step at 1.2 V would not do, because the fit's tilt then makes the
# error at 0.5 V the greater.

foreach {vsb_v high_vgs_v} {0 0.5 0.3 1.2} {
    test triode-worst-$vsb_v "the worst error is the greatest of the window's, at V_GS = $high_vgs_v V" -body {
        set fit [::triode::fit $cases_dir sg13_lv_nmos tt -40 0.5 5 $vsb_v]
        set vgs_list {0.5 0.6 0.7 0.8 0.9 1 1.1 1.2}
        set errors [fit_errors_pct $fit $cases_dir tt -40 $vsb_v $vgs_list]
        set greatest [tcl::mathfunc::max {*}$errors]
        list [within [dict get $fit worst_error_pct] $greatest] \
            [lindex $vgs_list [lsearch -exact $errors $greatest]] \
            [expr {[dict get $fit worst_error_pct] > 1.0}]
    } -result [list ok $high_vgs_v 1]
}

# ---- the fitted resistance --------------------------------------------------

test triode-fitted-1 {inside the window, between grid points, the line itself} -body {
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    within [::triode::fitted_r_on_w $fit 0.75] [expr {0.5 / (2e-4 * (0.75 - 0.33))}]
} -result ok

test triode-fitted-2 {at both ends of the window it answers} -body {
    set fit [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0]
    list [within [::triode::fitted_r_on_w $fit 0.5] [expr {0.5 / (2e-4 * 0.17)}]] \
        [within [::triode::fitted_r_on_w $fit 1.2] [expr {0.5 / (2e-4 * 0.87)}]]
} -result {ok ok}

test triode-fitted-below {just below the window it refuses} -body {
    ::triode::fitted_r_on_w [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0] 0.499
} -returnCodes error -result {fitted_r_on_w: V_GS = 0.499 V is below the fit's window, which starts at 0.5 V (V_t = 0.33 V), so R_on must come from the triode table there}

test triode-fitted-above {just above the window it refuses} -body {
    ::triode::fitted_r_on_w [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0] 1.201
} -returnCodes error -result {fitted_r_on_w: V_GS = 1.201 V is above the fit's window, which ends at 1.2 V (it starts at 0.5 V, V_t = 0.33 V)}

test triode-fitted-word {a V_GS that is no number fails} -body {
    ::triode::fitted_r_on_w [::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0] 0.8V
} -returnCodes error -result {fitted_r_on_w: vgs_v must be a number, got '0.8V'}

test triode-fitted-no-fit {a fit without its mu C_ox fails} -body {
    ::triode::fitted_r_on_w {vt_fit_v 0.33 vt_table_v 0.33 window_low_v 0.5 window_high_v 1.2 l_um 0.5} 0.8
} -returnCodes error -result {fitted_r_on_w: the fit gives no mu_cox_a_per_v2}

test triode-fitted-garbled-fit {a fit that is no dict fails} -body {
    ::triode::fitted_r_on_w {mu_cox_a_per_v2} 0.8
} -returnCodes error -result {fitted_r_on_w: the fit gives no mu_cox_a_per_v2}

# ---- R_on from the table ----------------------------------------------------

test triode-r-on-grid {at a grid point, the row's R_on W over W} -body {
    within [::triode::r_on_ohm $cases_dir sg13_lv_nmos tt 27 0.5 5 10 0.8 0] \
        [expr {[file_r_on_w [file join $cases_dir $line_case] 0.8 0] / 10.0}]
} -result ok

test triode-r-on-zero {at V_GS = 0, the table's first row} -body {
    within [::triode::r_on_ohm $cases_dir sg13_lv_nmos tt 27 0.5 5 10 0 0] \
        [expr {[file_r_on_w [file join $cases_dir $line_case] 0 0] / 10.0}]
} -result ok

test triode-r-on-off {just below V_GS = 0 the device is off} -body {
    ::triode::r_on_ohm $cases_dir sg13_lv_nmos tt 27 0.5 5 10 -0.001 0
} -result {}

test triode-r-on-top {just above the table's V_GS it fails} -body {
    ::triode::r_on_ohm $cases_dir sg13_lv_nmos tt 27 0.5 5 10 1.201 0
} -returnCodes error -result {r_on_ohm: V_GS = 1.201 V is above the triode table's 0 to 1.2 V of sg13_lv_nmos at tt, 27 C (no extrapolation)}

foreach {name width_um vgs_v vsb_v message} {
    vgs   10 abc 0  {r_on_ohm: vgs_v must be a number, got 'abc'}
    inf   10 -Inf 0 {r_on_ohm: vgs_v must be a number, got '-Inf'}
    nan   10 0.8 NaN {r_on_ohm: vsb_v must be a number, got 'NaN'}
    vsb   10 0.8 {} {r_on_ohm: vsb_v must be a number, got ''}
    width w  0.8 0  {r_on_ohm: width_um must be a number, got 'w'}
    zero  0  0.8 0  {r_on_ohm: width_um must be positive, got 0}
} {
    test triode-r-on-bad-$name "a bad $name fails" -body {
        ::triode::r_on_ohm $cases_dir sg13_lv_nmos tt 27 0.5 5 $width_um $vgs_v $vsb_v
    } -returnCodes error -result $message
}

# ---- missing and damaged tables -----------------------------------------------

test triode-missing-table {no table at ss, -40 C} -body {
    ::triode::fit $cases_dir sg13_lv_nmos ss -40 0.5 5 0
} -returnCodes error -match glob -result {*: no triode table of sg13_lv_nmos at ss, -40 C, finger width 5 um}

test triode-missing-folder {no table folder} -body {
    ::triode::r_on_ohm [file join $scratch no_such_folder] sg13_lv_nmos tt 27 0.5 5 10 0.8 0
} -returnCodes error -match glob -result {*/no_such_folder: no index.txt (run make tables)}

test triode-fit-word {a V_SB that is no number fails} -body {
    ::triode::fit $cases_dir sg13_lv_nmos tt 27 0.5 5 0.55V
} -returnCodes error -result {fit: vsb_v must be a number, got '0.55V'}

test triode-damaged-number {a garbled number in the window fails} -body {
    ::triode::fit [damaged_copy garbled {0.8,0,1.88e-06,5319.1489361702124 0.8,0,1.88e-06,5319.14x}] \
        sg13_lv_nmos tt 27 0.5 5 0
} -returnCodes error -match glob -result {*:20: not a finite number '5319.14x'}

test triode-damaged-negative {a negative R_on W fails the fit} -body {
    ::triode::fit [damaged_copy negative {0.8,0,1.88e-06,5319.1489361702124 0.8,0,1.88e-06,-5319.1489361702124}] \
        sg13_lv_nmos tt 27 0.5 5 0
} -returnCodes error -match glob -result {*: R_on W of sg13_lv_nmos at tt, 27 C, L = 0.5 um, V_GS = 0.8 V, V_SB = 0 V is -5319.148936170212 Ohm um, not a positive resistance}

test triode-damaged-negative-r-on {a negative R_on W fails r_on_ohm} -body {
    ::triode::r_on_ohm [damaged_copy negative_r {0.8,0,1.88e-06,5319.1489361702124 0.8,0,1.88e-06,-5319.1489361702124}] \
        sg13_lv_nmos tt 27 0.5 5 10 0.8 0
} -returnCodes error -match glob -result {*: R_on W of sg13_lv_nmos at tt, 27 C, L = 0.5 um, V_GS = 0.8 V, V_SB = 0 V is -5319.148936170212 Ohm um, not a positive resistance}

test triode-damaged-falling {a conductance that falls with V_GS fails} -body {
    set dir [damaged_copy falling {
        1,0.6,4.08e-07,24509.803921568622 1,0.6,4.08e-07,11261.261261261261
        1.2,0.6,8.88e-07,11261.261261261261 1.2,0.6,8.88e-07,24509.803921568622
    }]
    ::triode::fit $dir sg13_lv_nmos tt 27 0.5 5 0.6
} -returnCodes error -result {fit: the conductance of sg13_lv_nmos at tt, 27 C, L = 0.5 um, V_SB = 0.6 V does not rise with V_GS over the window}

# ---- the command ------------------------------------------------------------

test triode-command-1 {woosize triode prints the fit of the line case} -body {
    lassign [woosize_run triode --device sg13_lv_nmos --corner tt --temp 27 --l 0.5 --fw 5 --vsb 0 --dir $cases_dir] status output
    list $status [regexp -all -line {^mu_cox_a_per_v2 = 0.0002$} $output] \
        [regexp -all -line {^vt_fit_v = 0.33$} $output] [regexp -all -line {^points = 8$} $output] \
        [regexp -all -line {^worst_error_pct = \S+$} $output]
} -result {0 1 1 1 1}

test triode-command-vsb {a V_SB that is no number fails with its message} -body {
    woosize_run triode --device sg13_lv_nmos --corner tt --temp 27 --l 0.5 --fw 5 --vsb high --dir $cases_dir
} -result {1 {woosize triode: --vsb must be a number, got 'high'}}

test triode-command-missing {a missing table fails with its message} -body {
    lassign [woosize_run triode --device sg13_lv_nmos --corner ss --temp -40 --l 0.5 --fw 5 --vsb 0 --dir $cases_dir] status output
    list $status [string match "woosize triode: *: no triode table of sg13_lv_nmos at ss, -40 C, finger width 5 um" $output]
} -result {1 1}

test triode-command-no-vsb {a command without --vsb fails} -body {
    woosize_run triode --device sg13_lv_nmos --corner tt --temp 27 --l 0.5 --fw 5 --dir $cases_dir
} -result {1 {woosize triode: triode needs --vsb}}

# ---- the built tables -------------------------------------------------------
# The feedback devices: sg13_lv_nmos, 5 um fingers, L = 0.5 um, source at
# V_M, so V_SB = 0.55 V.

foreach {corner temp_c} {tt 27 ss -40} {
    set tag $corner$temp_c

    test triode-built-worst-$tag "$corner, $temp_c C: the worst error is the table's, recomputed" -body {
        require_tables
        set fit [::triode::fit $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 0.55]
        set window {}
        for {set i 0} {$i <= 132} {incr i} {
            set vgs_v [expr {$i / 100.0}]
            set vt_v [dict get [::tables::query $tables_dir triode sg13_lv_nmos $corner $temp_c 0.5 5 \
                [dict create vgs_v $vgs_v vsb_v 0.55]] vt_v]
            if {$vgs_v - $vt_v >= 0.15} {
                lappend window $vgs_v
            }
        }
        set errors [fit_errors_pct $fit $tables_dir $corner $temp_c 0.55 $window]
        list [within [dict get $fit worst_error_pct] [tcl::mathfunc::max {*}$errors]] \
            [expr {[dict get $fit points] == [llength $window]}] \
            [within [dict get $fit window_low_v] [lindex $window 0]] \
            [within [dict get $fit window_high_v] 1.32]
    } -result {ok 1 ok ok}

    test triode-built-inside-$tag "$corner, $temp_c C: fitted R_on inside the window is within the worst error" -body {
        require_tables
        set fit [::triode::fit $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 0.55]
        set middle_v [expr {round(50 * ([dict get $fit window_low_v] + [dict get $fit window_high_v])) / 100.0}]
        set result {}
        foreach vgs_v [list [expr {[dict get $fit window_low_v] + 0.01}] $middle_v 0.8] {
            set r_table [file_r_on_w [file join $tables_dir \
                [::tables::file_name triode sg13_lv_nmos $corner $temp_c 0.5 5]] $vgs_v 0.55]
            set error_pct [expr {100.0 * abs([::triode::fitted_r_on_w $fit $vgs_v] - $r_table) / $r_table}]
            lappend result [expr {$error_pct <= [dict get $fit worst_error_pct] * (1 + 1e-9)}]
        }
        set result
    } -result {1 1 1}

    test triode-built-vt-$tag "$corner, $temp_c C: at V_t and just below the window it refuses, just inside it answers" -body {
        require_tables
        set fit [::triode::fit $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 0.55]
        set low [dict get $fit window_low_v]
        list [catch {::triode::fitted_r_on_w $fit [dict get $fit vt_table_v]}] \
            [catch {::triode::fitted_r_on_w $fit [expr {$low - 0.001}]} message] \
            [string match "*is below the fit's window, which starts at $low V*" $message] \
            [expr {[::triode::fitted_r_on_w $fit [expr {$low + 0.001}]] > 0}]
    } -result {1 1 1 1}

    test triode-built-grid-$tag "$corner, $temp_c C: r_on_ohm at a grid point is the file's R_on W over W" -body {
        require_tables
        set path [file join $tables_dir [::tables::file_name triode sg13_lv_nmos $corner $temp_c 0.5 5]]
        within [::triode::r_on_ohm $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 75 0.8 0.55] \
            [expr {[file_r_on_w $path 0.8 0.55] / 75.0}]
    } -result ok

    test triode-built-ends-$tag "$corner, $temp_c C: off just below V_GS = 0, an error just above 1.32 V" -body {
        require_tables
        list [::triode::r_on_ohm $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 75 -0.001 0.55] \
            [expr {[::triode::r_on_ohm $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 75 0 0.55] > 0}] \
            [catch {::triode::r_on_ohm $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 75 1.321 0.55} message] \
            [string match "*V_GS = 1.321 V is above the triode table's 0 to 1.32 V*" $message]
    } -result {{} 1 1 1}

    test triode-built-near-vt-$tag "$corner, $temp_c C: about V_t the table answers, falling with V_GS" -body {
        require_tables
        set vt_v [dict get [::triode::fit $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 0.55] vt_table_v]
        set r_ohm {}
        foreach vgs_v [list [expr {$vt_v - 0.001}] $vt_v [expr {$vt_v + 0.001}] [expr {$vt_v + 0.1}]] {
            lappend r_ohm [::triode::r_on_ohm $tables_dir sg13_lv_nmos $corner $temp_c 0.5 5 75 $vgs_v 0.55]
        }
        lassign $r_ohm below at above higher
        list [expr {$below > $at && $at > $above && $above > $higher && $higher > 0}]
    } -result 1
}

file delete -force $scratch
cleanupTests
