# A worker of `woosize size -j N`: its share of the candidates, one line each.

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {spice tables characterise triode response network tia rail size emit} {
    source [file join $root woosize lib $library.tcl]
}

fconfigure stdin -translation lf -encoding utf-8
fconfigure stdout -translation lf -encoding utf-8
set request [read stdin]
if {[catch {llength $request} count] || $count != 3} {
    puts stderr "size_worker: garbled request on stdin"
    exit 1
}
lassign $request dir targets specs
set ::tia::photodiode_f [dict get $targets photodiode_f]
set ::tia::load_f [dict get $targets load_f]
foreach candidate [::size::search $dir $targets $specs] {
    puts $candidate
}
