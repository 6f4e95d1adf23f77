# woosize: gm/ID and equation-based sizing of inverter-based shunt-feedback TIAs.

package require Tcl 8.6

set woosize_root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice tables characterise} {
    source [file join $woosize_root woosize lib $library.tcl]
}

namespace eval ::woosize {
    variable usage {usage:
  woosize characterise [--grid FILE] [--out DIR] [-j N] [--kit KIT]
  woosize table --device D --corner C --temp T --l L --fw W --vgs V --vsb V
                [--vds V] [--kind mos|triode] [--dir DIR]}
}

# Options as a dict. Each takes a value and must be one of `known`.
proc ::woosize::options {arguments known} {
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] has no value"
    }
    set result {}
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "unknown option '$name' (known: [join $known {, }])"
        }
        dict set result $name $value
    }
    return $result
}

proc ::woosize::option_or {given name default} {
    if {[dict exists $given $name]} {
        return [dict get $given $name]
    }
    return $default
}

proc ::woosize::characterise {arguments} {
    global woosize_root
    set given [options $arguments {--grid --out -j --kit}]
    set grid [option_or $given --grid [file join $woosize_root char grid.tcl]]
    set out [option_or $given --out [file join $woosize_root build tables]]
    set workers [option_or $given -j [::characterise::core_count]]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "-j takes a whole number of at least 1, got '$workers'"
    }
    set kit [option_or $given --kit ""]
    set started [clock milliseconds]
    set count [::characterise::build $grid $out $workers $kit]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "woosize characterise: %d tables in %s, %.1f s with %d workers" \
        $count $out $seconds $workers]
}

proc ::woosize::table {arguments} {
    global woosize_root
    set given [options $arguments {--device --corner --temp --l --fw --vgs --vds --vsb --kind --dir}]
    foreach name {--device --corner --temp --l --fw --vgs --vsb} {
        if {![dict exists $given $name]} {
            error "table needs $name"
        }
    }
    set kind [option_or $given --kind mos]
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set point [dict create vgs_v [dict get $given --vgs] vsb_v [dict get $given --vsb]]
    if {$kind eq "mos"} {
        if {![dict exists $given --vds]} {
            error "table --kind mos needs --vds"
        }
        dict set point vds_v [dict get $given --vds]
    } elseif {[dict exists $given --vds]} {
        error "the $kind table has no V_DS axis, so --vds does not belong"
    }
    dict for {name value} $point {
        if {![string is double -strict $value]} {
            error "$name must be a number, got '$value'"
        }
    }
    foreach name {--temp --l --fw} {
        if {![string is double -strict [dict get $given $name]]} {
            error "$name must be a number, got '[dict get $given $name]'"
        }
    }
    set figures [::tables::query $dir $kind [dict get $given --device] \
        [dict get $given --corner] [dict get $given --temp] [dict get $given --l] \
        [dict get $given --fw] $point]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc ::woosize::main {argv} {
    variable usage
    set command [lindex $argv 0]
    if {$command ni {characterise table}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command [lrange $argv 1 end]} message]} {
        puts stderr "woosize $command: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::woosize::main $::argv]
}
