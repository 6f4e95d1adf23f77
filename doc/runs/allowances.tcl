# Rows of the model against a signoff run's values.csv, at every corner.
# Usage: tclsh doc/runs/allowances.tcl [--table] VALUES_CSV [SIZES] [TARGETS]
# --table prints the binding rows as model / simulated cells of markdown.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {spice tables characterise triode response network tia rail size emit} {
    source [file join $root woosize lib $library.tcl]
}
set table 0
if {[lindex $argv 0] eq "--table"} {
    set table 1
    set argv [lrange $argv 1 end]
}
lassign $argv values_path sizes_path targets_path
if {$values_path eq ""} {
    puts stderr "usage: tclsh doc/runs/allowances.tcl \[--table\] VALUES_CSV \[SIZES\] \[TARGETS\]"
    exit 2
}
if {$sizes_path eq ""} {
    set sizes_path [file join $root design tia.sizes.tcl]
}
if {$targets_path eq ""} {
    set targets_path [file join $root design tia.targets.tcl]
}
set targets [::size::read_targets $targets_path]
set sizes [::tia::read_sizes $sizes_path]
set dir [expr {[info exists env(WOOSIZE_TABLES)] ? $env(WOOSIZE_TABLES) : [file join $root build tables]}]
set ::tia::photodiode_f [dict get $targets photodiode_f]
set ::tia::load_f [dict get $targets load_f]

# extracted figures
set chan [open $values_path r]
set header [gets $chan]
if {$header ne "row,where,value,unit,netlist"} {
    error "$values_path: not a signoff values.csv (header '$header')"
}
set simulated {}
while {[gets $chan line] >= 0} {
    lassign [split $line ,] row where value
    dict set simulated $row $where $value
}
close $chan

# model
set corners [dict get $targets corners]
set contexts [::size::contexts $dir $sizes $corners [::size::rail_points $dir $sizes $corners]]
set figures [::size::evaluate $targets $contexts [dict get $targets settings_dbohm] [::tia::sweep_frequencies]]
if {$table} {
    set names [dict keys $corners]
    puts "| row | [join $names { | }] |"
    puts "|---|[string repeat ---| [llength $names]]"
    set cells {}
    foreach entry [dict get $figures entries] {
        lassign $entry row corner model
        if {![dict exists $simulated $row $corner]} {
            error "$values_path: no $row at $corner"
        }
        dict lappend cells $row [format "%.4g / %.4g" $model [dict get $simulated $row $corner]]
    }
    dict for {row line} $cells {
        puts "| $row | [join $line { | }] |"
    }
    exit 0
}
puts [format "%-18s%-13s%10s%10s%10s%8s" row corner model simulated difference ratio]
foreach entry [dict get $figures entries] {
    lassign $entry row corner model
    if {![dict exists $simulated $row $corner]} {
        error "$values_path: no $row at $corner"
    }
    set value [dict get $simulated $row $corner]
    set ratio [expr {$model != 0 ? [format %.3f [expr {$value / $model}]] : "-"}]
    puts [format "%-18s%-13s%10.4g%10.4g%+10.3g%8s" $row $corner $model $value \
        [expr {$value - $model}] $ratio]
}
