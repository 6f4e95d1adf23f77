# Bandwidth and peaking of the high- and low-gain settings from one ac run
#   usage: tclsh doc/runs/per_setting.tcl RUN_DIR
#   e.g.   tclsh doc/runs/per_setting.tcl build/signoff/tia.sim.ac/spec/ac/tt

# measure.tcl prints only the worst over the settings, so its functions are
# called here one setting at a time (s0 and s9, OUT open and with Cl).
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/runs/per_setting.tcl RUN_DIR"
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
