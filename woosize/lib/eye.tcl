# The eye of a bit pattern's response: its vertical opening at the best
# sampling phase and the spread of its mid-level crossings. Times are in
# seconds; bit k starts at first_s + k bit_s.

package require Tcl 8.6

namespace eval ::eye {
    # sampling phases tried across two bits
    variable phase_count 320
}

# The slope at sample k for a monotone cubic (Fritsch and Carlson): zero
# where the record turns, else a weighted harmonic mean of the two chords.
proc ::eye::slope_at {times values k} {
    set last [expr {[llength $times] - 1}]
    if {$k == 0 || $k == $last} {
        set j [expr {$k == 0 ? 0 : $last - 1}]
        return [expr {([lindex $values [expr {$j + 1}]] - [lindex $values $j]) / ([lindex $times [expr {$j + 1}]] - [lindex $times $j])}]
    }
    set h_before [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
    set h_after [expr {[lindex $times [expr {$k + 1}]] - [lindex $times $k]}]
    set d_before [expr {([lindex $values $k] - [lindex $values [expr {$k - 1}]]) / $h_before}]
    set d_after [expr {([lindex $values [expr {$k + 1}]] - [lindex $values $k]) / $h_after}]
    if {$d_before * $d_after <= 0.0} {
        return 0.0
    }
    set w_before [expr {2.0 * $h_after + $h_before}]
    set w_after [expr {$h_after + 2.0 * $h_before}]
    return [expr {($w_before + $w_after) / ($w_before / $d_before + $w_after / $d_after)}]
}

# The record at t in interval i (t_i <= t <= t_i+1), on a monotone cubic.
# The benches' steps reach 100 ps against edges of about 300 ps, where a
# straight line between samples misplaces a crossing by several ps; a plain
# cubic would overshoot at a kink and open a held eye wider than it is.
proc ::eye::cubic_at {times values i t} {
    set j [expr {$i + 1}]
    set t_i [lindex $times $i]
    set h [expr {[lindex $times $j] - $t_i}]
    set s [expr {($t - $t_i) / $h}]
    set v_i [lindex $values $i]
    set v_j [lindex $values $j]
    set m_i [slope_at $times $values $i]
    set m_j [slope_at $times $values $j]
    return [expr {(2.0 * $s**3 - 3.0 * $s**2 + 1.0) * $v_i + ($s**3 - 2.0 * $s**2 + $s) * $h * $m_i
        + (-2.0 * $s**3 + 3.0 * $s**2) * $v_j + ($s**3 - $s**2) * $h * $m_j}]
}

# The record {times values} at rising times ts, in one pass.
proc ::eye::sample_at {times values ts} {
    set count [llength $times]
    if {$count < 4} {
        error "a record of $count samples is too short to interpolate"
    }
    set i 0
    set samples {}
    foreach t $ts {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "time [format %.6g $t] s lies outside the record ([format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s)"
        }
        while {$i < $count - 2 && [lindex $times [expr {$i + 1}]] < $t} {
            incr i
        }
        lappend samples [cubic_at $times $values $i $t]
    }
    return $samples
}

# The settled levels of ones and of zeros: the response in the middle of
# the last bit of the longest runs of each inside the window, averaged over
# their occurrences. The middle keeps clear of the next edge however little
# the response lags the input.
proc ::eye::levels {times values bits bit_s first_s first_bit bit_count} {
    set period [llength $bits]
    set ends_one {}
    set ends_zero {}
    set longest_one 0
    set longest_zero 0
    set run 0
    for {set k $first_bit} {$k < $first_bit + $bit_count} {incr k} {
        set bit [lindex $bits [expr {$k % $period}]]
        set next [lindex $bits [expr {($k + 1) % $period}]]
        if {$k > $first_bit && $bit == [lindex $bits [expr {($k - 1) % $period}]]} {
            incr run
        } else {
            set run 1
        }
        if {$next == $bit} {
            continue
        }
        set end_s [expr {$first_s + ($k + 0.5) * $bit_s}]
        if {$bit} {
            if {$run > $longest_one} {
                set longest_one $run
                set ends_one {}
            }
            if {$run == $longest_one} {
                lappend ends_one $end_s
            }
        } else {
            if {$run > $longest_zero} {
                set longest_zero $run
                set ends_zero {}
            }
            if {$run == $longest_zero} {
                lappend ends_zero $end_s
            }
        }
    }
    if {$ends_one eq {} || $ends_zero eq {}} {
        error "the window holds no run of ones or no run of zeros"
    }
    set sum_one 0.0
    foreach v [sample_at $times $values $ends_one] {
        set sum_one [expr {$sum_one + $v}]
    }
    set sum_zero 0.0
    foreach v [sample_at $times $values $ends_zero] {
        set sum_zero [expr {$sum_zero + $v}]
    }
    return [list [expr {$sum_one / [llength $ends_one]}] [expr {$sum_zero / [llength $ends_zero]}] $longest_one $longest_zero]
}

# The opening at one phase after each bit's start, as a fraction of the
# swing: least one less greatest zero, each measured from the zero level.
proc ::eye::opening_at {times values bits bit_s first_s first_bit bit_count level_one level_zero phase_s} {
    set period [llength $bits]
    set swing [expr {$level_one - $level_zero}]
    set ts {}
    for {set k $first_bit} {$k < $first_bit + $bit_count} {incr k} {
        lappend ts [expr {$first_s + $k * $bit_s + $phase_s}]
    }
    set least_one inf
    set greatest_zero -inf
    set k $first_bit
    foreach v [sample_at $times $values $ts] {
        set y [expr {($v - $level_zero) / $swing}]
        if {[lindex $bits [expr {$k % $period}]]} {
            set least_one [expr {min($least_one, $y)}]
        } else {
            set greatest_zero [expr {max($greatest_zero, $y)}]
        }
        incr k
    }
    return [expr {$least_one - $greatest_zero}]
}

# The vertical opening at the best phase of those tried over two bits:
# a dict of opening (fraction of the swing), phase_s, swing and the levels.
proc ::eye::opening {times values bits bit_s first_s first_bit bit_count} {
    variable phase_count
    lassign [levels $times $values $bits $bit_s $first_s $first_bit $bit_count] level_one level_zero
    if {$level_one == $level_zero} {
        error "the levels of ones and zeros are equal: no swing"
    }
    set best -inf
    set best_phase_s 0.0
    for {set j 0} {$j < $phase_count} {incr j} {
        set phase_s [expr {2.0 * $bit_s * $j / $phase_count}]
        set value [opening_at $times $values $bits $bit_s $first_s $first_bit $bit_count $level_one $level_zero $phase_s]
        if {$value > $best} {
            set best $value
            set best_phase_s $phase_s
        }
    }
    return [dict create opening $best phase_s $best_phase_s \
        swing [expr {$level_one - $level_zero}] level_one $level_one level_zero $level_zero]
}

# Times at which the record crosses level between t_from and t_to: each
# change of side between two samples, placed on the cubic by bisection. A
# sample exactly at the level is the crossing of the interval it starts.
proc ::eye::crossings {times values level t_from t_to} {
    set found {}
    set count [llength $times]
    if {$count < 4} {
        error "a record of $count samples is too short to interpolate"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        if {$t1 < $t_from || $t0 > $t_to} {
            continue
        }
        set d0 [expr {[lindex $values $i] - $level}]
        set d1 [expr {[lindex $values [expr {$i + 1}]] - $level}]
        if {!(($d0 <= 0.0 && $d1 > 0.0) || ($d0 >= 0.0 && $d1 < 0.0))} {
            continue
        }
        if {$d0 == 0.0} {
            set t $t0
        } else {
            set low $t0
            set high $t1
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {0.5 * ($low + $high)}]
                set d_middle [expr {[cubic_at $times $values $i $middle] - $level}]
                if {($d_middle < 0.0) == ($d0 < 0.0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set t [expr {0.5 * ($low + $high)}]
        }
        if {$t >= $t_from && $t <= $t_to} {
            lappend found $t
        }
    }
    return $found
}

# Peak-to-peak spread of crossing times folded into one bit: the bit less
# the widest empty gap between the folded phases, taken round the circle.
proc ::eye::spread {crossing_times bit_s first_s} {
    if {[llength $crossing_times] < 2} {
        error "fewer than two crossings of the mid level"
    }
    set phases {}
    foreach t $crossing_times {
        set x [expr {fmod($t - $first_s, $bit_s)}]
        if {$x < 0.0} {
            set x [expr {$x + $bit_s}]
        }
        lappend phases $x
    }
    set phases [lsort -real $phases]
    set widest_gap [expr {[lindex $phases 0] + $bit_s - [lindex $phases end]}]
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set gap [expr {[lindex $phases $i] - [lindex $phases [expr {$i - 1}]]}]
        set widest_gap [expr {max($widest_gap, $gap)}]
    }
    return [expr {$bit_s - $widest_gap}]
}

# Text of the eye for plotting: one trace of two bits from each bit's start
# in the window, "t_ps v" a line, traces apart by a blank line.
proc ::eye::trace_text {times values bit_s first_s first_bit bit_count} {
    set lines {}
    set count [llength $times]
    set i 0
    for {set k $first_bit} {$k < $first_bit + $bit_count} {incr k} {
        set start_s [expr {$first_s + $k * $bit_s}]
        set stop_s [expr {$start_s + 2.0 * $bit_s}]
        while {$i < $count && [lindex $times $i] < $start_s} {
            incr i
        }
        set trace {}
        for {set j $i} {$j < $count && [lindex $times $j] <= $stop_s} {incr j} {
            lappend trace [format "%.3f %.9e" [expr {([lindex $times $j] - $start_s) * 1e12}] [lindex $values $j]]
        }
        if {[llength $trace] < 2} {
            error "the record holds fewer than two samples in bits $k and [expr {$k + 1}]"
        }
        lappend lines {*}$trace ""
    }
    return [join $lines \n]
}
