# One row a mismatch sample, from the ac runs of signoff sim
# (tclsh tools/mc_samples.tcl SIM_DIR CORNER N OUT_CSV).

package require Tcl 8.6

# its number reader
source [file join [file dirname [file dirname [file normalize [info script]]]] woosize lib measure.tcl]

namespace eval ::mc {
    # the figures that woosize/lib/measure.tcl ac prints, in column order
    variable figures {tz_high_dbohm tz_low_dbohm bw_min_ghz bw_ratio peaking_max_db}
}

# The figures of one post.log as a dict; each must be printed once.
proc ::mc::read_post_log {path} {
    variable figures
    if {![file isfile $path]} {
        error "$path: missing post.log, the sample has no figures"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set values [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "$path, line $number: not a 'name = value' line: '$line'"
        }
        if {![::measure::is_decimal $value]} {
            error "$path, line $number: $name is not a number: '$value'"
        }
        if {[dict exists $values $name]} {
            error "$path, line $number: $name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# The sample folders of one corner, in the order of their numbers.
proc ::mc::sample_dirs {sim_dir corner} {
    set bench_dir [file join $sim_dir spec ac]
    if {![file isdirectory $bench_dir]} {
        error "$bench_dir: missing, signoff sim left no ac runs"
    }
    set found {}
    foreach dir [glob -nocomplain -types d -directory $bench_dir -tails *] {
        if {[regexp "^[string map {. \\.} $corner]_sample_(\[1-9\]\[0-9\]*)\$" $dir -> sample]} {
            lappend found [list $sample [file join $bench_dir $dir]]
        }
    }
    return [lsort -integer -index 0 $found]
}

proc ::mc::write_samples {sim_dir corner count out_csv} {
    variable figures
    set dirs [sample_dirs $sim_dir $corner]
    if {[llength $dirs] != $count} {
        error "[file join $sim_dir spec ac]: [llength $dirs] sample runs at $corner, not $count"
    }

    set lines [list [join [list sample {*}$figures] ,]]
    foreach entry $dirs {
        lassign $entry sample dir
        set values [read_post_log [file join $dir post.log]]
        set row [list $sample]
        foreach name $figures {
            lappend row [dict get $values $name]
        }
        lappend lines [join $row ,]
    }

    set chan [open $out_csv w]
    puts $chan [join $lines \n]
    close $chan
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh tools/mc_samples.tcl SIM_DIR CORNER N OUT_CSV"
        exit 1
    }
    lassign $::argv sim_dir corner count out_csv
    if {![string is integer -strict $count] || $count < 1} {
        puts stderr "mc_samples: N must be a positive whole number, not '$count'"
        exit 1
    }
    if {[catch {::mc::write_samples $sim_dir $corner $count $out_csv} message]} {
        puts stderr "mc_samples: $message"
        exit 1
    }
}
