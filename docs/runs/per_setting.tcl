# per_setting.tcl: the -3 dB bandwidth and the peaking of the high-gain
# (s0) and low-gain (s9) settings, each with OUT open and with Cl, read from
# one ac run's vectors with the functions of woosize/lib/measure.tcl (which
# prints only the worst over the settings). Made the single-setting figures
# of docs/sizing.md ("Where the hand sizes stand") and docs/review.md (S2).
#   usage: tclsh docs/runs/per_setting.tcl RUN_DIR
#   e.g.   tclsh docs/runs/per_setting.tcl build/signoff/tia.sim.ac/spec/ac/tt
# A missing or garbled vector file stops it with measure.tcl's error.
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh docs/runs/per_setting.tcl RUN_DIR"
    exit 2
}
source [file join [file dirname [info script]] .. .. woosize lib measure.tcl]
set dir [lindex $argv 0]
if {[catch {
    foreach k {0 9} {
        foreach m {open cl} {
            set p [file join $dir ac_s${k}_$m.txt]
            set rows [::measure::read_vector $p]
            puts [format "s%d %-4s bw %.3f GHz  peaking %.2f dB" $k $m \
                [expr {[::measure::bw_3db_hz $p $rows] / 1e9}] [::measure::peaking_db $rows]]
        }
    }
} err]} {
    puts stderr "per_setting: $err"
    exit 1
}
