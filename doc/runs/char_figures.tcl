# Figures of doc/characterisation.md, read from the tables of `make tables`
# at the seven locked corners. Run: tclsh doc/runs/char_figures.tcl [TABLE_DIR]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root woosize lib tables.tcl]
source [file join $root woosize lib tia.tcl]
set table_dir [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tables]}]

# The [[corner]] blocks of the specification: name, process, vdd, temp.
proc locked_corners {path} {
    set chan [open $path r]
    set corners {}
    set current {}
    foreach line [split [read $chan] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> block]} {
            if {$current ne {}} {
                lappend corners $current
            }
            set current [expr {$block eq "corner" ? [dict create] : {}}]
            set in_corner [expr {$block eq "corner"}]
        } elseif {$current ne {} || ([info exists in_corner] && $in_corner)} {
            if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set current $key $value
            }
        }
    }
    close $chan
    if {$current ne {}} {
        lappend corners $current
    }
    if {[llength $corners] != 7} {
        error "$path: [llength $corners] corners read, 7 expected"
    }
    return $corners
}

# inverters: one finger pair of the hand sizes
set inverter_l_um 0.25
set inverter {n_width_um 2 p_width_um 4 n_finger_width_um 2 p_finger_width_um 4}

# feedback device M_GF of the hand sizes
set feedback_l_um 0.5
set feedback_finger_um 5
set mgf_width_um 75

# R_on that M_GF alone must reach at the low-gain setting, beside R_G0
set r_on_low_gain_ohm 620
# the V_C bound below the supply
set vc_headroom_v 0.1

# the case of shared/research/ron_headroom.sh: ss, 1.08 V, -40 C, gate at
# 0.98 V, source at 0.54 V, 10 um of width (there in one finger)
set headroom [::tables::query $table_dir triode sg13_lv_nmos ss -40 $feedback_l_um \
    $feedback_finger_um {vgs_v 0.44 vsb_v 0.54}]
puts [format "headroom_case.r_on_10um_ohm = %.1f" [expr {[dict get $headroom r_on_w_ohm_um] / 10.0}]]

# temperature crossings of R_on W at tt, V_SB = 0.6 V: the V_GS, 1 mV steps
proc r_on_w {corner temp_c vgs_v vsb_v} {
    global table_dir feedback_l_um feedback_finger_um
    dict get [::tables::query $table_dir triode sg13_lv_nmos $corner $temp_c $feedback_l_um \
        $feedback_finger_um [dict create vgs_v $vgs_v vsb_v $vsb_v]] r_on_w_ohm_um
}
foreach {cold_c hot_c} {-40 27 27 125} {
    set crossing ""
    for {set step 100} {$step <= 1320} {incr step} {
        set vgs_v [expr {$step / 1000.0}]
        if {[r_on_w tt $cold_c $vgs_v 0.6] <= [r_on_w tt $hot_c $vgs_v 0.6]} {
            set crossing $vgs_v
            break
        }
    }
    if {$crossing eq ""} {
        error "no crossing of R_on W at $cold_c and $hot_c C"
    }
    set tag [string map {- m} "${cold_c}_${hot_c}"]
    puts [format "crossing_%s.vgs_v = %.3f" $tag $crossing]
    puts [format "crossing_%s.r_on_w_ohm_um = %.0f" $tag [r_on_w tt $cold_c $crossing 0.6]]
}

# the core rail case of the architecture's review: ff, -40 C, 1.0 V
set rail [::tia::self_bias $table_dir ff -40 1.0 $inverter_l_um $inverter]
puts [format "ff_1v00_m40.v_m_v = %.4f" [dict get $rail v_m_v]]

set tt_density_ua_per_um ""
foreach corner [locked_corners [file join $root signoff tia.limits.toml]] {
    set name [dict get $corner name]
    set process [dict get $corner process]
    set vdd_v [dict get $corner vdd]
    set temp_c [dict get $corner temp]

    # self-biased inverter
    set bias [::tia::self_bias $table_dir $process $temp_c $vdd_v $inverter_l_um $inverter]
    set v_m_v [dict get $bias v_m_v]
    set density_ua_per_um [expr {[dict get $bias i_d_a] / [dict get $inverter n_width_um] * 1e6}]
    if {$name eq "tt"} {
        set tt_density_ua_per_um $density_ua_per_um
    }
    puts [format "%s.v_m_v = %.4f" $name $v_m_v]
    puts [format "%s.inverter_ua_per_um = %.3f" $name $density_ua_per_um]
    puts [format "%s.tt_over_corner = %.2f" $name [expr {$tt_density_ua_per_um / $density_ua_per_um}]]

    # feedback device at V_SB = V_M
    set vc_max_v [expr {$vdd_v - $vc_headroom_v}]
    set at_vc_max [::tables::query $table_dir triode sg13_lv_nmos $process $temp_c \
        $feedback_l_um $feedback_finger_um [dict create vgs_v [expr {$vc_max_v - $v_m_v}] vsb_v $v_m_v]]
    puts [format "%s.mgf_vt_v = %.4f" $name [dict get $at_vc_max vt_v]]
    puts [format "%s.mgf_overdrive_at_vc_max_v = %.4f" $name \
        [expr {$vc_max_v - $v_m_v - [dict get $at_vc_max vt_v]}]]
    puts [format "%s.mgf_r_on_at_vc_max_ohm = %.1f" $name \
        [expr {[dict get $at_vc_max r_on_w_ohm_um] / $mgf_width_um}]]
    set vgs_v [::tia::vgs_for_r_on $table_dir sg13_lv_nmos $process $temp_c $feedback_l_um \
        $feedback_finger_um $v_m_v [expr {$r_on_low_gain_ohm * $mgf_width_um}]]
    puts [format "%s.mgf_vgs_for_620_ohm_v = %.4f" $name $vgs_v]
    set r_below [r_on_w $process $temp_c [expr {$vgs_v - 0.005}] $v_m_v]
    set r_above [r_on_w $process $temp_c [expr {$vgs_v + 0.005}] $v_m_v]
    puts [format "%s.r_on_ratio_per_10mv = %.3f" $name [expr {$r_below / $r_above}]]
    puts [format "%s.vc_for_620_ohm_v = %.4f" $name [expr {$v_m_v + $vgs_v}]]
    puts [format "%s.vc_margin_v = %.4f" $name [expr {$vc_max_v - $v_m_v - $vgs_v}]]
}
