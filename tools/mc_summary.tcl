# Mean, sigma, worst and the count over the limit of bw_ratio and
# peaking_max_db over the rows of a samples file
# (tclsh tools/mc_summary.tcl LIMITS SAMPLES_CSV).

package require Tcl 8.6

# its number reader
source [file join [file dirname [file dirname [file normalize [info script]]]] woosize lib measure.tcl]

namespace eval ::mc {
    # figure, and the Monte Carlo row of the limits file that bounds it
    variable summarised {bw_ratio bw_ratio_mc peaking_max_db peaking_mc}
}

# The max of a [[spec]] row of a limits file, and the figure it bounds.
proc ::mc::row_max {path row} {
    if {![file isfile $path]} {
        error "$path: missing limits file"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set rows [dict create]
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?[a-z_]+\]\]?$} $line]} {
            set current [expr {$line eq {[[spec]]} ? [dict size $rows] : ""}]
            if {$current ne ""} {
                dict set rows $current {}
            }
        } elseif {$current ne "" && [regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            dict set rows $current $key [string trim $value {"}]
        }
    }
    dict for {index entry} $rows {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            if {![dict exists $entry max] || ![::measure::is_decimal [dict get $entry max]]} {
                error "$path: the row $row has no numeric max"
            }
            if {![dict exists $entry figure]} {
                error "$path: the row $row has no figure"
            }
            return [list [dict get $entry max] [dict get $entry figure]]
        }
    }
    error "$path: no row $row"
}

# The columns of a samples file as a dict name -> list, with the samples.
proc ::mc::read_samples {path names} {
    if {![file isfile $path]} {
        error "$path: missing samples file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines [split [string trimright $text \n] \n]

    set header [split [lindex $lines 0] ,]
    if {[lindex $header 0] ne "sample"} {
        error "$path, line 1: the header does not begin with 'sample': '[lindex $lines 0]'"
    }
    set columns [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path, line 1: no column $name"
        }
        dict set columns $name $index
    }

    set samples {}
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path, line $number: [llength $fields] fields, not [llength $header]: '$line'"
        }
        set sample [lindex $fields 0]
        if {![regexp {^[1-9][0-9]*$} $sample]} {
            error "$path, line $number: the sample is not a number: '$sample'"
        }
        if {$sample in $samples} {
            error "$path, line $number: sample $sample again"
        }
        lappend samples $sample
        foreach name $names {
            set value [lindex $fields [dict get $columns $name]]
            if {$value eq ""} {
                error "$path, line $number: sample $sample has no $name"
            }
            if {![::measure::is_decimal $value]} {
                error "$path, line $number: $name of sample $sample is not a number: '$value'"
            }
            dict lappend values $name $value
        }
    }
    if {[llength $samples] < 2} {
        error "$path: [llength $samples] sample rows, a sigma needs two or more"
    }
    return [list $samples $values]
}

# mean, sample standard deviation (n - 1), the greatest value and its
# sample (the first of equals), and the count strictly above max
proc ::mc::statistics {samples values max} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]

    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    set worst [lindex $values 0]
    set worst_sample [lindex $samples 0]
    set over 0
    foreach value $values sample $samples {
        if {$value > $worst} {
            set worst $value
            set worst_sample $sample
        }
        if {$value > $max} {
            incr over
        }
    }
    return [list $mean $sigma $worst $worst_sample $over]
}

proc ::mc::summary {limits_path samples_path} {
    variable summarised
    set limits [dict create]
    dict for {name row} $summarised {
        lassign [row_max $limits_path $row] max figure
        if {$figure ne "ac.$name"} {
            error "$limits_path: the row $row bounds $figure, not ac.$name"
        }
        dict set limits $name $max
    }
    lassign [read_samples $samples_path [dict keys $summarised]] samples values

    set lines [list "samples = [llength $samples]"]
    dict for {name max} $limits {
        lassign [statistics $samples [dict get $values $name] $max] mean sigma worst worst_sample over
        lappend lines [format "%s_mean = %.6g" $name $mean] \
            [format "%s_sigma = %.4g" $name $sigma] \
            [format "%s_worst = %.6g" $name $worst] \
            "${name}_worst_sample = $worst_sample" \
            [format "%s_limit = %.6g" $name $max] \
            "${name}_over_limit = $over"
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh tools/mc_summary.tcl LIMITS SAMPLES_CSV"
        exit 1
    }
    if {[catch {::mc::summary {*}$::argv} text]} {
        puts stderr "mc_summary: $text"
        exit 1
    }
    puts $text
}
