# Two signoff runs' values.csv side by side, with each row's difference at each corner.
#   usage: tclsh doc/runs/compare_values.tcl BEFORE_CSV AFTER_CSV [ROW ...]
# A row or corner that only one run measured reads "-" on the other side.

proc read_values {path} {
    if {![file isfile $path]} {
        puts stderr "compare_values: no file $path"
        exit 1
    }
    set chan [open $path r]
    set header [gets $chan]
    if {$header ne "row,where,value,unit,netlist"} {
        puts stderr "$path: not a signoff values.csv (header '$header')"
        exit 1
    }
    set values [dict create]
    set number 1
    while {[gets $chan line] >= 0} {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            puts stderr "$path:$number: expected row,where,value,unit,netlist with a number, not '$line'"
            exit 1
        }
        lassign $fields row where value unit
        dict set values "$row $where" [list $value $unit]
    }
    close $chan
    return $values
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/runs/compare_values.tcl BEFORE_CSV AFTER_CSV \[ROW ...\]"
    exit 2
}
set before [read_values [lindex $argv 0]]
set after [read_values [lindex $argv 1]]
set rows [lrange $argv 2 end]

set keys [lsort -unique [concat [dict keys $before] [dict keys $after]]]
puts [format "%-18s %-28s %12s %12s %12s %9s %s" row where before after difference percent unit]
foreach key $keys {
    set row [lindex $key 0]
    set where [join [lrange $key 1 end]]
    if {[llength $rows] > 0 && $row ni $rows} {
        continue
    }
    set old [expr {[dict exists $before $key] ? [lindex [dict get $before $key] 0] : "-"}]
    set new [expr {[dict exists $after $key] ? [lindex [dict get $after $key] 0] : "-"}]
    set unit [lindex [expr {[dict exists $after $key] ? [dict get $after $key] : [dict get $before $key]}] 1]
    if {$old eq "-" || $new eq "-"} {
        puts [format "%-18s %-28s %12s %12s %12s %9s %s" $row $where $old $new - - $unit]
        continue
    }
    set difference [expr {$new - $old}]
    set percent -
    if {$old != 0.0} {
        set percent [format %.3f [expr {100.0 * $difference / abs($old)}]]
    }
    puts [format "%-18s %-28s %12.6g %12.6g %12.4g %9s %s" $row $where $old $new $difference $percent $unit]
}
