# What a V_C rail above VDD buys: M_GF and M_LF resized for each rail, and
# their V_C span, gain slope and rows. Usage: tclsh doc/runs/vc_rail.tcl SIZES [RAIL_V ...]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {spice tables characterise triode response network tia size emit} {
    source [file join $root woosize lib $library.tcl]
}
set rails [lassign $argv sizes_path]
if {$sizes_path eq ""} {
    puts stderr "usage: tclsh doc/runs/vc_rail.tcl SIZES \[RAIL_V ...\]"
    exit 2
}
if {$rails eq ""} {
    set rails {0 0.2 0.4}
}
set targets [::size::read_targets [file join $root design tia.targets.tcl]]
set choices [dict get $targets choices]
set sizes [::tia::read_sizes $sizes_path]
set dir [expr {[info exists env(WOOSIZE_TABLES)] ? $env(WOOSIZE_TABLES) : [file join $root build tables]}]
set ::tia::photodiode_f [dict get $targets photodiode_f]
set ::tia::load_f [dict get $targets load_f]
set settings [dict get $targets settings_dbohm]
set corners [dict get $targets corners]
set contexts [::size::contexts $dir $sizes $corners]
set rg_units [dict get $sizes rg0 units]
set rl_units [dict get $sizes rl0 units]

puts [format "%-8s%-7s%-9s%-12s%-10s%-13s%-11s%-12s%-10s%-9s%s" rail_v gf_ng gf_w_um vc_span_mv \
    vc_low_v slope_db_mv margin_mv bw_min_ghz bw_ratio peak_db noise_parthz]
foreach rail_v $rails {
    set ::tia::vc_rail_above_vdd_v $rail_v
    set fingers [::size::least_feedback_fingers $contexts $choices $rg_units $rl_units [lindex $settings end]]
    if {$fingers eq ""} {
        puts [format "%-8s no M_GF up to %d fingers reaches the low-gain setting" $rail_v [dict get $choices max_feedback_fingers]]
        continue
    }
    lassign $fingers gf lf
    set trial [::size::feedback_sizes $choices $gf $lf $rg_units $rl_units]
    set resized [::size::with_sizes $contexts [dict merge $sizes $trial]]

    # the slow-cold corner: span, slope at the low-gain end, margin to VC_MAX
    set context [dict get $resized ss_1v08_m40]
    set high [::tia::vc_search $context [lindex $settings 0]]
    set low [::tia::vc_search $context [lindex $settings end]]
    set v_low [dict get $low v_c_v]
    set slope [expr {[::tia::tz_dbohm_at $context [expr {$v_low - 0.0005}]] \
        - [::tia::tz_dbohm_at $context [expr {$v_low + 0.0005}]]}]
    set vc_max [expr {[dict get $context vdd_v] + $rail_v - $::tia::vc_margin_v}]

    set figures [::size::evaluate $targets $resized $settings [::tia::sweep_frequencies]]
    set worst {}
    foreach figure {bw_min_ghz bw_ratio peaking_max_db in_500meg_max_parthz} {
        set values [lmap corner [dict keys $corners] {dict get $figures corner_figures $corner $figure}]
        dict set worst $figure [expr {$figure eq "bw_min_ghz" ? [::size::least $values] : [::size::greatest $values]}]
    }
    puts [format "%-8s%-7d%-9.1f%-12.1f%-10.4f%-13.3f%-11.1f%-12.3f%-10.3f%-9.2f%.2f" $rail_v $gf \
        [dict get $trial mgf w] [expr {1e3 * ($v_low - [dict get $high v_c_v])}] $v_low $slope \
        [expr {1e3 * ($vc_max - $v_low)}] {*}[dict values $worst]]
}
