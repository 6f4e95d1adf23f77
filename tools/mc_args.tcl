# Checks the arguments of make mc (tclsh tools/mc_args.tcl LIMITS N SEED CORNER VIEW).

package require Tcl 8.6

# corner names of a limits file, in their order
proc corner_names {path} {
    if {![file isfile $path]} {
        error "$path: missing limits file"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set names {}
    set in_corner 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[?[a-z_]+\]\]?$} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
        } elseif {$in_corner && [regexp {^name\s*=\s*"([A-Za-z0-9_]+)"$} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path: no \[\[corner\]\] with a name"
    }
    return $names
}

proc check_args {limits n seed corner view} {
    # signoff sim takes --samples 0 or 2 and more, and numbers the samples
    # of a seed seed * 10000 + 1 on, with the seed taken modulo 100000
    if {![regexp {^[1-9][0-9]{0,4}$} $n] || $n < 2 || $n > 10000} {
        error "N must be a whole number of samples from 2 to 10000, not '$n'"
    }
    if {![regexp {^(0|[1-9][0-9]{0,4})$} $seed]} {
        error "SEED must be a whole number from 0 to 99999, not '$seed'"
    }
    set names [corner_names $limits]
    if {$corner ni $names} {
        error "CORNER must be one of [join $names {, }] ($limits), not '$corner'"
    }
    if {$view ni {layout schematic}} {
        error "VIEW must be layout or schematic, not '$view'"
    }
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh tools/mc_args.tcl LIMITS N SEED CORNER VIEW"
        exit 1
    }
    if {[catch {check_args {*}$::argv} message]} {
        puts stderr "make mc: $message"
        exit 1
    }
}
