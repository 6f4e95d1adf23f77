# ngspice runs for woosize: a pool of batch runs, one folder and one thread
# each, and the reader of the files that wrdata writes. A run counts as good
# only when ngspice exits 0, its log holds no error line and the caller's
# check of its output passes.

package require Tcl 8.6

namespace eval ::spice {
    variable pool
}

# A plain decimal number as ngspice prints it, not nan, inf or hex
proc ::spice::is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Reads a wrdata file of exactly `columns` numbers a row into a list of
# rows. A word of decimal characters that is still no number (1.2.3) is
# left to the caller's arithmetic, which fails on it.
proc ::spice::read_wrdata {path columns} {
    if {![file isfile $path]} {
        error "$path: missing ngspice output file"
    }
    set chan [open $path r]
    set text [string trim [read $chan]]
    close $chan
    if {$text eq ""} {
        error "$path: no rows"
    }
    set lines [split $text \n]
    set line_no 0
    foreach line $lines {
        incr line_no
        if {[catch {llength $line} count] || $count != $columns} {
            set count [llength [regexp -all -inline {\S+} $line]]
            error "$path:$line_no: expected $columns numbers, got $count"
        }
    }
    if {[regexp -indices -nocase {[^-+0-9.e \t\n]} $text where]} {
        set line_no [expr {[regexp -all {\n} [string range $text 0 [lindex $where 0]]] + 1}]
        set words [regexp -all -inline {\S+} [lindex $lines [expr {$line_no - 1}]]]
        foreach word $words {
            if {![is_number $word]} {
                error "$path:$line_no: not a number '$word'"
            }
        }
        error "$path:$line_no: not a number"
    }
    return $lines
}

# Error lines of an ngspice log, none for a clean log
proc ::spice::log_errors {path} {
    if {![file isfile $path]} {
        return [list "$path: missing ngspice log"]
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|\merror:} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Runs every job, at most `workers` at once. A job is a dict with name, dir
# (its own folder, made by the caller), deck (a file name in dir) and
# optionally post, a command run in the same worker from the current folder
# once ngspice has exited 0, so that its work is shared out as well. The
# kit's .spiceinit is copied beside each deck. `check` is called with the
# job once both are done and returns an error message or "". Returns the
# list of failures {name message}. No new run starts after the first failure.
proc ::spice::run_all {jobs workers kit check} {
    variable pool
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "kit '$kit': no $spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set env(PDK) $kit
    set env(OMP_NUM_THREADS) 1

    array unset pool
    set pool(queue) $jobs
    set pool(running) 0
    set pool(failures) {}
    set pool(check) $check
    set pool(spiceinit) $spiceinit
    set pool(workers) [expr {max(1, $workers)}]
    start_more
    while {$pool(running) > 0} {
        vwait ::spice::pool(running)
    }
    return $pool(failures)
}

proc ::spice::start_more {} {
    variable pool
    while {$pool(running) < $pool(workers) && [llength $pool(queue)] > 0
           && [llength $pool(failures)] == 0} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set dir [dict get $job dir]
        file copy -force $pool(spiceinit) [file join $dir .spiceinit]
        set post {}
        if {[dict exists $job post]} {
            set post [dict get $job post]
        }
        set script {here=$(pwd) && cd "$1" && ngspice -b -o ngspice.log "$2" && cd "$here" && shift 2 && if [ $# -gt 0 ]; then exec "$@"; fi}
        set chan [open |[list sh -c $script sh $dir [dict get $job deck] {*}$post 2>@1] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list ::spice::on_output $chan $job]
        incr pool(running)
    }
}

proc ::spice::on_output {chan job} {
    variable pool
    append pool(output,[dict get $job name]) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} close_message]
    set output [string trim $pool(output,[dict get $job name])]
    unset pool(output,[dict get $job name])

    # an error in the log is the first cause, whatever failed after it
    set errors [log_errors [file join [dict get $job dir] ngspice.log]]
    set message ""
    if {$errors ne {}} {
        set message "ngspice log: [lindex $errors 0]"
    } elseif {$failed} {
        set last [lindex [split $output \n] end]
        if {$last eq ""} {
            set last $close_message
        }
        set message "ngspice or its post step failed: [string trim $last]"
    }
    if {$message eq "" && ([catch {{*}$pool(check) $job} check_message] || $check_message ne "")} {
        set message $check_message
    }
    if {$message ne ""} {
        lappend pool(failures) [list [dict get $job name] $message]
    }
    incr pool(running) -1
    start_more
}
