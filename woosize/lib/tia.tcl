# Operating point of the TIA from the device tables: the level V_M at which
# a self-biased inverter settles, and the V_GS at which a triode device
# reaches a given resistance. Both are bisections of fixed count on table
# lookups, so they inherit the tables' refusal to extrapolate.

package require Tcl 8.6

namespace eval ::tia {
    variable halvings 40
}

# Drain currents of an inverter's nmos and pmos at input and output v_m_v,
# in A for the given widths.
proc ::tia::inverter_currents {dir corner temp_c vdd_v l_um inverter v_m_v} {
    set nmos [::tables::query $dir mos sg13_lv_nmos $corner $temp_c $l_um \
        [dict get $inverter n_finger_width_um] [dict create vgs_v $v_m_v vds_v $v_m_v vsb_v 0]]
    set v_p_v [expr {$vdd_v - $v_m_v}]
    set pmos [::tables::query $dir mos sg13_lv_pmos $corner $temp_c $l_um \
        [dict get $inverter p_finger_width_um] [dict create vgs_v $v_p_v vds_v $v_p_v vsb_v 0]]
    return [list [expr {[dict get $nmos id_per_w_a_per_um] * [dict get $inverter n_width_um]}] \
        [expr {[dict get $pmos id_per_w_a_per_um] * [dict get $inverter p_width_um]}]]
}

# The self-biased level V_M of an inverter (input tied to output) and its
# current. inverter: n_width_um, p_width_um, n_finger_width_um,
# p_finger_width_um. Returns a dict v_m_v, i_d_a.
proc ::tia::self_bias {dir corner temp_c vdd_v l_um inverter} {
    variable halvings
    foreach key {n_width_um p_width_um n_finger_width_um p_finger_width_um} {
        if {![dict exists $inverter $key]} {
            error "self_bias: the inverter gives no $key"
        }
    }
    # V_M must leave both devices inside their tables' V_DS
    set n_vds_v [::tables::axis_range $dir mos sg13_lv_nmos $corner $temp_c $l_um \
        [dict get $inverter n_finger_width_um] vds_v]
    set p_vds_v [::tables::axis_range $dir mos sg13_lv_pmos $corner $temp_c $l_um \
        [dict get $inverter p_finger_width_um] vds_v]
    set low [lindex $n_vds_v 0]
    set high [expr {min([lindex $n_vds_v 1], $vdd_v - [lindex $p_vds_v 0])}]
    lassign [inverter_currents $dir $corner $temp_c $vdd_v $l_um $inverter $low] n_low_a p_low_a
    lassign [inverter_currents $dir $corner $temp_c $vdd_v $l_um $inverter $high] n_high_a p_high_a
    if {$n_low_a >= $p_low_a || $n_high_a <= $p_high_a} {
        error "self_bias: no crossing of the nmos and pmos currents between $low and $high V at $corner, $temp_c C, $vdd_v V"
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [inverter_currents $dir $corner $temp_c $vdd_v $l_um $inverter $middle] n_a p_a
        if {$n_a < $p_a} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v_m_v [expr {($low + $high) / 2.0}]
    lassign [inverter_currents $dir $corner $temp_c $vdd_v $l_um $inverter $v_m_v] n_a p_a
    return [dict create v_m_v $v_m_v i_d_a [expr {($n_a + $p_a) / 2.0}]]
}

# V_GS at which a device of the triode table has R_on times W equal to
# r_on_w_ohm_um, at V_SB = vsb_v. R_on falls as V_GS rises, and a target
# that the table's V_GS range does not reach is an error.
proc ::tia::vgs_for_r_on {dir device corner temp_c l_um finger_width_um vsb_v r_on_w_ohm_um} {
    variable halvings
    set point [dict create vsb_v $vsb_v]
    lassign [::tables::axis_range $dir triode $device $corner $temp_c $l_um $finger_width_um vgs_v] low high
    set r_low [dict get [::tables::query $dir triode $device $corner $temp_c $l_um $finger_width_um \
        [dict replace $point vgs_v $low]] r_on_w_ohm_um]
    set r_high [dict get [::tables::query $dir triode $device $corner $temp_c $l_um $finger_width_um \
        [dict replace $point vgs_v $high]] r_on_w_ohm_um]
    if {$r_on_w_ohm_um > $r_low || $r_on_w_ohm_um < $r_high} {
        error [format "vgs_for_r_on: R_on W = %g Ohm um is outside the table's %g to %g Ohm um over V_GS %g to %g V (%s, %s, %s C, V_SB = %s V)" \
            $r_on_w_ohm_um $r_high $r_low $low $high $device $corner $temp_c $vsb_v]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set r [dict get [::tables::query $dir triode $device $corner $temp_c $l_um $finger_width_um \
            [dict replace $point vgs_v $middle]] r_on_w_ohm_um]
        if {$r > $r_on_w_ohm_um} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
