# The triode relation R_on = (L/W) / (mu C_ox (V_GS - V_t)) of the feedback
# devices, fitted to the triode tables in strong inversion only. Nearer
# threshold, prediction reads R_on from the table itself, and below the
# table's V_GS range the device counts as off. Callers source tables.tcl.

package require Tcl 8.6

namespace eval ::triode {
    # 0.15 V of overdrive is roughly where strong inversion starts at room
    # temperature (inversion coefficient near 10), so the straight line is
    # not asked to follow the moderate-inversion bend below it.
    variable window_margin_v 0.15
    variable vgs_max_v 1.32
    variable least_points 3
    # V_GS values closer than this are one point of the grid
    variable tolerance_v 1e-9
}

# A finite number. NaN and Inf pass `string is double` but hold an n, as no
# finite number does.
proc ::triode::require_number {what name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what: $name must be a number, got '$value'"
    }
}

# The V_GS grid of the triode table of the greatest length at or below
# l_um (every length of a grid shares its axes).
proc ::triode::vgs_grid {dir device corner temp_c l_um finger_width_um} {
    # the reader's own message when the table is missing
    ::tables::axis_range $dir triode $device $corner $temp_c $l_um $finger_width_um vgs_v
    set lengths [::tables::lengths $dir triode $device $corner $temp_c $finger_width_um]
    lassign [::tables::bracket $lengths $l_um L_um "$dir ($device $corner $temp_c C)"] i
    set path [file join $dir [::tables::file_name triode $device $corner $temp_c \
        [lindex $lengths $i] $finger_width_um]]
    return [dict get [::tables::read_table $path] axis_values vgs_v]
}

# R_on W and V_t of the table at one bias, R_on W held positive.
proc ::triode::table_row {dir device corner temp_c l_um finger_width_um vgs_v vsb_v} {
    set figures [::tables::query $dir triode $device $corner $temp_c $l_um $finger_width_um \
        [dict create vgs_v $vgs_v vsb_v $vsb_v]]
    set r_on_w [dict get $figures r_on_w_ohm_um]
    if {$r_on_w <= 0} {
        error "$dir: R_on W of $device at $corner, $temp_c C, L = $l_um um, V_GS = $vgs_v V, V_SB = $vsb_v V is $r_on_w Ohm um, not a positive resistance"
    }
    return [list $r_on_w [dict get $figures vt_v]]
}

# Fits mu C_ox and V_t of 1/(R_on W) = (mu C_ox / L) (V_GS - V_t) to the
# table's rows at vsb_v whose overdrive over the table's V_t is at least
# window_margin_v, by least squares of the conductance per width against
# V_GS.
proc ::triode::fit {dir device corner temp_c l_um finger_width_um vsb_v} {
    variable window_margin_v
    variable vgs_max_v
    variable least_points
    variable tolerance_v
    foreach {name value} [list temp_c $temp_c l_um $l_um finger_width_um $finger_width_um vsb_v $vsb_v] {
        require_number fit $name $value
    }
    if {$l_um <= 0} {
        error "fit: l_um must be positive, got $l_um"
    }

    # window
    set window {}
    foreach vgs_v [vgs_grid $dir $device $corner $temp_c $l_um $finger_width_um] {
        if {$vgs_v > $vgs_max_v + $tolerance_v} {
            continue
        }
        lassign [table_row $dir $device $corner $temp_c $l_um $finger_width_um $vgs_v $vsb_v] r_on_w vt_v
        if {$vgs_v - $vt_v >= $window_margin_v} {
            lappend window $vgs_v $r_on_w $vt_v
        }
    }
    set points [expr {[llength $window] / 3}]
    if {$points < $least_points} {
        error [format "fit: %d points of %s at %s, %s C, L = %s um, V_SB = %s V have V_GS - V_t of at least %g V up to V_GS = %g V, and the fit needs %d" \
            $points $device $corner $temp_c $l_um $vsb_v $window_margin_v $vgs_max_v $least_points]
    }

    # least squares, about the mean V_GS
    set sum_x 0.0
    set sum_y 0.0
    foreach {vgs_v r_on_w vt_v} $window {
        set sum_x [expr {$sum_x + $vgs_v}]
        set sum_y [expr {$sum_y + 1.0 / $r_on_w}]
    }
    set mean_x [expr {$sum_x / $points}]
    set mean_y [expr {$sum_y / $points}]
    set sxy 0.0
    set sxx 0.0
    foreach {vgs_v r_on_w vt_v} $window {
        set dx [expr {$vgs_v - $mean_x}]
        set sxy [expr {$sxy + $dx * (1.0 / $r_on_w - $mean_y)}]
        set sxx [expr {$sxx + $dx * $dx}]
    }
    set slope [expr {$sxy / $sxx}]
    set where "$device at $corner, $temp_c C, L = $l_um um, V_SB = $vsb_v V"
    if {$slope <= 0} {
        error "fit: the conductance of $where does not rise with V_GS over the window"
    }
    set mu_cox [expr {$slope * $l_um}]
    set vt_fit_v [expr {$mean_x - $mean_y / $slope}]

    # worst error over the window
    set worst_pct 0.0
    foreach {vgs_v r_on_w vt_v} $window {
        if {$vgs_v <= $vt_fit_v} {
            error "fit: the line of $where gives no resistance at V_GS = $vgs_v V, inside its own window"
        }
        set r_fit [expr {$l_um / ($mu_cox * ($vgs_v - $vt_fit_v))}]
        set worst_pct [expr {max($worst_pct, 100.0 * abs($r_fit - $r_on_w) / $r_on_w)}]
    }

    lassign [lrange $window 0 2] window_low_v - vt_table_v
    return [dict create mu_cox_a_per_v2 $mu_cox vt_fit_v $vt_fit_v vt_table_v $vt_table_v \
        window_low_v $window_low_v window_high_v [lindex $window end-2] points $points \
        worst_error_pct $worst_pct window_margin_v $window_margin_v l_um $l_um]
}

# R_on W in Ohm um of a fit at vgs_v, inside the fit's window only.
proc ::triode::fitted_r_on_w {fit vgs_v} {
    variable tolerance_v
    foreach key {mu_cox_a_per_v2 vt_fit_v vt_table_v window_low_v window_high_v l_um} {
        if {[catch {dict exists $fit $key} present] || !$present} {
            error "fitted_r_on_w: the fit gives no $key"
        }
    }
    require_number fitted_r_on_w vgs_v $vgs_v
    set low [dict get $fit window_low_v]
    set high [dict get $fit window_high_v]
    set vt_v [dict get $fit vt_table_v]
    if {$vgs_v < $low - $tolerance_v} {
        error [format "fitted_r_on_w: V_GS = %g V is below the fit's window, which starts at %g V (V_t = %g V), so R_on must come from the triode table there" \
            $vgs_v $low $vt_v]
    }
    if {$vgs_v > $high + $tolerance_v} {
        error [format "fitted_r_on_w: V_GS = %g V is above the fit's window, which ends at %g V (it starts at %g V, V_t = %g V)" \
            $vgs_v $high $low $vt_v]
    }
    return [expr {[dict get $fit l_um] / ([dict get $fit mu_cox_a_per_v2] * ($vgs_v - [dict get $fit vt_fit_v]))}]
}

# R_on in Ohm of a device of width_um from the triode table itself. Below
# the table's least V_GS the device is off and the answer is the empty
# string, so the caller keeps the parallel resistor alone. Above the
# table's greatest V_GS it is an error.
proc ::triode::r_on_ohm {dir device corner temp_c l_um finger_width_um width_um vgs_v vsb_v} {
    variable tolerance_v
    foreach {name value} [list temp_c $temp_c l_um $l_um finger_width_um $finger_width_um \
            width_um $width_um vgs_v $vgs_v vsb_v $vsb_v] {
        require_number r_on_ohm $name $value
    }
    if {$width_um <= 0} {
        error "r_on_ohm: width_um must be positive, got $width_um"
    }
    lassign [::tables::axis_range $dir triode $device $corner $temp_c $l_um $finger_width_um vgs_v] low high
    if {$vgs_v < $low - $tolerance_v} {
        return ""
    }
    if {$vgs_v > $high + $tolerance_v} {
        error "r_on_ohm: V_GS = $vgs_v V is above the triode table's $low to $high V of $device at $corner, $temp_c C (no extrapolation)"
    }
    lassign [table_row $dir $device $corner $temp_c $l_um $finger_width_um $vgs_v $vsb_v] r_on_w
    return [expr {$r_on_w / $width_um}]
}
