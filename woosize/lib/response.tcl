# Figures of a complex response {f_hz re im ...}, the same code for the
# simulated response and for woosize's model. w0 is where the phase has
# turned by 90 degrees from its DC value, and Q is |H| there over |H| at the
# first frequency, both exact for a second-order low-pass response.

package require Tcl 8.6

namespace eval ::response {
    variable pi 3.14159265358979323846
}

# Rows as {f re im ...}; errors on anything a response cannot be.
proc ::response::check {rows what} {
    if {[llength $rows] % 3 != 0} {
        error "$what: the response is not in rows of frequency, real and imaginary part"
    }
    if {[llength $rows] < 6} {
        error "$what: [expr {[llength $rows] / 3}] frequency point(s), at least 2 needed"
    }
    set f_previous ""
    foreach {f re im} $rows {
        foreach value [list $f $re $im] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
                error "$what: '$value' is not a finite number"
            }
        }
        if {$f <= 0} {
            error "$what: frequency $f Hz is not positive"
        }
        if {$f_previous ne "" && $f <= $f_previous} {
            error "$what: frequency $f Hz does not rise (previous $f_previous Hz)"
        }
        if {$re == 0 && $im == 0} {
            error "$what: the response is zero at $f Hz"
        }
        set f_previous $f
    }

    # the phase is counted from the real axis, so the sweep must start near DC
    lassign $rows f0 re0 im0
    if {abs($im0) > 0.1763 * abs($re0)} {
        error "$what: the response at $f0 Hz is more than 10 degrees off the real axis, so the sweep does not start near DC"
    }
}

# |H| / |H(f_first)| and the phase in degrees, unwrapped, as a flat list
# {f magnitude phase_deg ...}. H is real at DC, so the phase is counted from
# the real axis on the side where H(f_first) lies, not from H(f_first),
# which has already turned a little.
proc ::response::normalised {rows} {
    variable pi
    lassign $rows - re0 im0
    set magnitude0 [expr {hypot($re0, $im0)}]
    set re0 [expr {$re0 >= 0 ? $magnitude0 : -$magnitude0}]
    set im0 0.0
    set magnitude0_squared [expr {$re0 * $re0}]
    set result {}
    set phase_previous 0.0
    foreach {f re im} $rows {
        set ratio_re [expr {($re * $re0 + $im * $im0) / $magnitude0_squared}]
        set ratio_im [expr {($im * $re0 - $re * $im0) / $magnitude0_squared}]
        set phase [expr {atan2($ratio_im, $ratio_re) * 180.0 / $pi}]
        while {$phase - $phase_previous > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$phase - $phase_previous < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        set phase_previous $phase
        lappend result $f [expr {hypot($ratio_re, $ratio_im)}] $phase
    }
    return $result
}

# Magnitude at the first frequency, |H(f_first)|.
proc ::response::low_frequency_magnitude {rows} {
    lassign $rows - re im
    return [expr {hypot($re, $im)}]
}

# Lowest frequency where |H| falls through |H(f_first)| / sqrt(2),
# interpolated linearly in log f and dB.
proc ::response::bw_3db_hz {rows what} {
    set cut [expr {1.0 / sqrt(2.0)}]
    set points [normalised $rows]
    foreach {f_low m_low -} [lrange $points 0 end-3] {f_high m_high -} [lrange $points 3 end] {
        if {$m_high <= $cut} {
            set t [expr {log10($cut / $m_low) / log10($m_high / $m_low)}]
            return [expr {10.0 ** (log10($f_low) + $t * log10($f_high / $f_low))}]
        }
    }
    error "$what: |H| never falls to 1/sqrt(2) of its low-frequency value (the sweep ends at [lindex $rows end-2] Hz)"
}

# Greatest rise of |H| above |H(f_first)|, in dB; zero for a response that
# only falls.
proc ::response::peaking_db {rows} {
    set greatest 1.0
    foreach {- magnitude -} [normalised $rows] {
        set greatest [expr {max($greatest, $magnitude)}]
    }
    return [expr {20.0 * log10($greatest)}]
}

# The value at x of the parabola through three points {x y}.
proc ::response::parabola {points x} {
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# {w0_rad_per_s q}: the first frequency where the phase reaches -90
# degrees, and the magnitude there. Between sweep points both follow the
# parabola in log f through the crossing's two points and the next one, so
# that 100 points a decade leave under 0.1 % of error.
proc ::response::w0_q {rows what} {
    variable pi
    set points [normalised $rows]
    set count [expr {[llength $points] / 3}]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $points [expr {3 * $k + 2}]] <= -90.0} {
            break
        }
    }
    if {$k == $count} {
        error "$what: the phase never turns by 90 degrees (the sweep ends at [lindex $rows end-2] Hz)"
    }

    # the crossing lies between points k - 1 and k
    set first [expr {min($k - 1, $count - 3)}]
    if {$first < 0} {
        set first 0
    }
    set phase_points {}
    set magnitude_points {}
    foreach {f magnitude phase} [lrange $points [expr {3 * $first}] [expr {3 * $first + 8}]] {
        lappend phase_points [list [expr {log10($f)}] $phase]
        lappend magnitude_points [list [expr {log10($f)}] [expr {log10($magnitude)}]]
    }
    if {[llength $phase_points] < 3} {
        error "$what: too few points around the 90-degree crossing"
    }
    set low [expr {log10([lindex $points [expr {3 * ($k - 1)}]])}]
    set high [expr {log10([lindex $points [expr {3 * $k}]])}]
    set phase_low [lindex $points [expr {3 * ($k - 1) + 2}]]

    # bisection on the parabola, which the crossing's two points bracket
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([parabola $phase_points $middle] + 90.0) * ($phase_low + 90.0) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x [expr {($low + $high) / 2.0}]
    return [list [expr {2.0 * $pi * 10.0 ** $x}] [expr {10.0 ** [parabola $magnitude_points $x]}]]
}
