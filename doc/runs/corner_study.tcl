# Model rows of a sizes file at the seven locked corners, for the corner study.
# Usage: tclsh doc/runs/corner_study.tcl SIZES [--bulk vss|source]
#            [--vc-rail-above-vdd V] [--core CORNER=VOLTS ...]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {spice tables characterise triode response network tia size emit} {
    source [file join $root woosize lib $library.tcl]
}
set arguments [lassign $argv sizes_path]
if {$sizes_path eq "" || [string match --* $sizes_path]} {
    puts stderr "usage: tclsh doc/runs/corner_study.tcl SIZES \[--bulk vss|source\] \[--vc-rail-above-vdd V\] \[--core CORNER=VOLTS ...\]"
    exit 2
}
set core_v {}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        --bulk { set ::tia::feedback_bulk $value }
        --vc-rail-above-vdd { set ::tia::vc_rail_above_vdd_v $value }
        --core {
            lassign [split $value =] corner volts
            dict set core_v $corner $volts
        }
        default { puts stderr "corner_study: unknown option $option"; exit 2 }
    }
}
set targets [::size::read_targets [file join $root design tia.targets.tcl]]
set sizes [::tia::read_sizes $sizes_path]
set dir [expr {[info exists env(WOOSIZE_TABLES)] ? $env(WOOSIZE_TABLES) : [file join $root build tables]}]
set ::tia::photodiode_f [dict get $targets photodiode_f]
set ::tia::load_f [dict get $targets load_f]
set settings [dict get $targets settings_dbohm]
set vc_rail_v $::tia::vc_rail_above_vdd_v

# corners, the inverters on a core rail where one is given
set rows {}
set margins {}
dict for {name corner} [dict get $targets corners] {
    set vdd_v [dict get $corner vdd_v]
    set supply_v $vdd_v
    if {[dict exists $core_v $name]} {
        set supply_v [dict get $core_v $name]
    }
    # V_C keeps the range of the chip's supply (or of its own rail)
    set ::tia::vc_rail_above_vdd_v [expr {$vc_rail_v + $vdd_v - $supply_v}]
    set context [::tia::context $dir $sizes [dict get $corner process] [dict get $corner res] \
        [dict get $corner temp_c] $supply_v]
    set per_setting {}
    foreach setting $settings {
        lappend per_setting [::size::setting_figures $context $setting [::tia::sweep_frequencies]]
    }
    dict set rows $name [::size::corner_figures $per_setting]
    set vc_max_v [expr {$vdd_v + $vc_rail_v - $::tia::vc_margin_v}]
    set low [lindex $per_setting end]
    set high [lindex $per_setting 0]
    dict set margins $name [list [dict get $context op v_m_v] [dict get $high v_c_v] [dict get $low v_c_v] \
        [expr {$vc_max_v - [dict get $low v_c_v]}] [dict get $high reached] [dict get $low reached]]
}

set names [dict keys $rows]
puts [format "%-22s%s" figure [join [lmap name $names {format %-13s $name}] ""]]
foreach figure {tz_high_dbohm tz_low_dbohm bw_min_ghz bw_ratio peaking_max_db in_500meg_max_parthz} {
    puts [format "%-22s%s" $figure [join [lmap name $names {format %-13.4g [dict get $rows $name $figure]}] ""]]
}
foreach {label i} {v_m_v 0 vc_high_v 1 vc_low_v 2 vc_low_margin_v 3 high_reached 4 low_reached 5} {
    puts [format "%-22s%s" $label [join [lmap name $names {format %-13.4g [lindex [dict get $margins $name] $i]}] ""]]
}
