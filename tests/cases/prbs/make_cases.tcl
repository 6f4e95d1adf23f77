# Synthetic responses to the committed pattern for tests/prbs.test: a single
# pole driven by the PWL current, solved exactly on each linear piece.

package require Tcl 8.6

namespace eval ::prbs_cases {}

# The single pole y' = (gain x - y) / tau driven by the PWL corners
# {t x t x ...}, sampled every step_s from 0 to stop_s; it starts settled at
# the first corner's level. Returns {times values}.
proc ::prbs_cases::single_pole {corners tau_s gain step_s stop_s {offset 0.0}} {
    set times {}
    set values {}
    set y [expr {$gain * [lindex $corners 1]}]
    set piece 0
    set last [expr {[llength $corners] / 2 - 1}]
    set t_now 0.0
    set sample_count [expr {int(round($stop_s / $step_s))}]
    for {set n 0} {$n <= $sample_count} {incr n} {
        set t_next [expr {$n * $step_s}]
        # advance across the corners up to t_next
        while {$t_now < $t_next} {
            while {$piece < $last && [lindex $corners [expr {2 * ($piece + 1)}]] <= $t_now} {
                incr piece
            }
            set t_a [lindex $corners [expr {2 * $piece}]]
            set x_a [expr {$gain * [lindex $corners [expr {2 * $piece + 1}]]}]
            if {$piece < $last} {
                set t_b [lindex $corners [expr {2 * ($piece + 1)}]]
                set x_b [expr {$gain * [lindex $corners [expr {2 * $piece + 3}]]}]
                set slope [expr {($x_b - $x_a) / ($t_b - $t_a)}]
                set t_end [expr {min($t_b, $t_next)}]
            } else {
                set slope 0.0
                set t_end $t_next
            }
            set x_now [expr {$x_a + $slope * ($t_now - $t_a)}]
            set h [expr {$t_end - $t_now}]
            set decay [expr {exp(-$h / $tau_s)}]
            set y [expr {$x_now + $slope * $h - $slope * $tau_s + ($y - $x_now + $slope * $tau_s) * $decay}]
            set t_now $t_end
        }
        lappend times $t_next
        lappend values [expr {$y + $offset}]
    }
    return [list $times $values]
}

# A record as wrdata writes it with wr_singlescale: " t  v " a row.
proc ::prbs_cases::write_record {path times values} {
    set chan [open $path w]
    foreach t $times v $values {
        puts $chan [format " %.10e  %.10e " $t $v]
    }
    close $chan
}

# A record that holds each bit's level flat between linear changes of
# edge_s centred on the bit boundaries: bit k's level is one_v or zero_v,
# or the value that levels gives for k (a dict k -> volts).
proc ::prbs_cases::held_levels {bits bit_s bit_count edge_s step_s one_v zero_v {levels {}}} {
    set period [llength $bits]
    set corners {}
    for {set k 0} {$k < $bit_count} {incr k} {
        if {[dict exists $levels $k]} {
            set level [dict get $levels $k]
        } else {
            set level [expr {[lindex $bits [expr {$k % $period}]] ? $one_v : $zero_v}]
        }
        if {$k == 0} {
            lappend corners 0.0 $level
        } else {
            lappend corners [expr {$k * $bit_s - 0.5 * $edge_s}] $previous
            lappend corners [expr {$k * $bit_s + 0.5 * $edge_s}] $level
        }
        set previous $level
    }
    lappend corners [expr {$bit_count * $bit_s}] $previous
    return [sample_corners $corners $step_s [expr {$bit_count * $bit_s}]]
}

# Samples every step_s of the piecewise-linear corners {t v t v ...}.
proc ::prbs_cases::sample_corners {corners step_s stop_s} {
    set times {}
    set values {}
    set piece 0
    set last [expr {[llength $corners] / 2 - 1}]
    set sample_count [expr {int(round($stop_s / $step_s))}]
    for {set n 0} {$n <= $sample_count} {incr n} {
        set t [expr {$n * $step_s}]
        while {$piece < $last - 1 && [lindex $corners [expr {2 * ($piece + 1)}]] <= $t} {
            incr piece
        }
        set t_a [lindex $corners [expr {2 * $piece}]]
        set v_a [lindex $corners [expr {2 * $piece + 1}]]
        set t_b [lindex $corners [expr {2 * $piece + 2}]]
        set v_b [lindex $corners [expr {2 * $piece + 3}]]
        if {$t >= $t_b} {
            set v $v_b
        } else {
            set v [expr {$v_a + ($v_b - $v_a) * ($t - $t_a) / ($t_b - $t_a)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Mid-level crossings at k bit_s + delay for each change of bit, the delay
# drawn from rising_s or falling_s in turn (lists of seconds): a record of
# linear edges of edge_s through the mid level between levels 1 and 0.
proc ::prbs_cases::displaced_edges {bits bit_s bit_count edge_s step_s rising_s falling_s} {
    set period [llength $bits]
    set corners {}
    set previous [lindex $bits end]
    lappend corners 0.0 [expr {double($previous)}]
    set rise 0
    set fall 0
    set expected {}
    for {set k 0} {$k < $bit_count} {incr k} {
        set bit [lindex $bits [expr {$k % $period}]]
        if {$bit != $previous} {
            if {$bit} {
                set delay [lindex $rising_s [expr {$rise % [llength $rising_s]}]]
                incr rise
            } else {
                set delay [lindex $falling_s [expr {$fall % [llength $falling_s]}]]
                incr fall
            }
            set centre [expr {$k * $bit_s + $delay}]
            lappend corners [expr {$centre - 0.5 * $edge_s}] [expr {double($previous)}]
            lappend corners [expr {$centre + 0.5 * $edge_s}] [expr {double($bit)}]
            lappend expected $centre
        }
        set previous $bit
    }
    lappend corners [expr {$bit_count * $bit_s}] [expr {double($previous)}]
    return [list {*}[sample_corners $corners $step_s [expr {$bit_count * $bit_s}]] $expected]
}
