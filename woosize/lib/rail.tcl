# The core rail from the device tables: the reference current of its
# constant-gm loop, and VCORE, where the replica draws the current that the
# sense device is given, or VDD less the pass device's drop where it cannot.
# Every search is a bisection or an iteration of fixed count.

package require Tcl 8.6

namespace eval ::rail {
    variable halvings 16
    variable saturation_halvings 14
    # the reference's scan: 0.1 uA up to 0.1 uA times 2^14, 1.6 mA
    variable scan_steps 14
    # the loop's error left where the tables end before its solution
    variable headroom_error_v 1e-3
    # the entries of the rail in a sizes file, with their keys
    variable transistors {rail_rep_n rail_rep_p rail_sense rail_b1 rail_b2 rail_mirror
        rail_ref rail_drv rail_su1 rail_su2 rail_su3 rail_pass}
    variable resistors {rail_rref rail_rz}
    variable capacitors {rail_cc rail_cdec}
    # the reference's resistor and the TIA's inverters, by the sizes' names
    variable reference_resistor rppd
    variable tia_inverters {inv1 load1 inv2 inv3 load3}
    # The tables hold the pmos in 4 um fingers only, so the pass device's
    # R_on is scaled per um from them.
    variable pass_table_finger_width_um 4
    # reference currents already found, by the loop's devices and corner
    variable reference_cache
    array set reference_cache {}
}

# Every rail entry of a sizes dict present and well formed.
proc ::rail::check_sizes {where sizes} {
    variable transistors
    variable resistors
    variable capacitors
    foreach name $transistors {
        ::tia::check_device $where $sizes $name {w l ng}
    }
    foreach name $resistors {
        ::tia::check_device $where $sizes $name {w l b}
    }
    foreach name $capacitors {
        ::tia::check_device $where $sizes $name {w l m}
        if {![string is integer -strict [dict get $sizes $name m]]} {
            error "$where: $name m is '[dict get $sizes $name m]', not a whole number"
        }
    }
}

# ---- device lookups ----------------------------------------------------------

# Drain current in A of a device of the sizes at a bias point.
proc ::rail::current_a {dir model corner temp_c device vgs_v vds_v {vsb_v 0.0}} {
    set table [::tables::query $dir mos $model $corner $temp_c [dict get $device l] \
        [::tia::finger_width_um $device] [dict create vgs_v $vgs_v vds_v $vds_v vsb_v $vsb_v]]
    return [expr {[dict get $table id_per_w_a_per_um] * [dict get $device w]}]
}

# V_GS at which a device carries current_a. vds_v "diode" puts the drain
# at the gate. The current must lie inside the table's V_GS range.
proc ::rail::vgs_for_current {dir model corner temp_c device current_a vds_v {vsb_v 0.0}} {
    variable halvings
    lassign [::tables::axis_range $dir mos $model $corner $temp_c [dict get $device l] \
        [::tia::finger_width_um $device] vgs_v] low high
    lassign [::tables::axis_range $dir mos $model $corner $temp_c [dict get $device l] \
        [::tia::finger_width_um $device] vds_v] vds_low
    if {$vds_v eq "diode"} {
        set low [expr {max($low, $vds_low)}]
    }
    set ends {}
    foreach vgs_v [list $low $high] {
        lappend ends [current_a $dir $model $corner $temp_c $device $vgs_v \
            [expr {$vds_v eq "diode" ? $vgs_v : $vds_v}] $vsb_v]
    }
    if {$current_a < [lindex $ends 0] || $current_a > [lindex $ends 1]} {
        error [format "rail: %s (w %s um, l %s um) cannot carry %.4g A inside V_GS %g to %g V at %s, %s C" \
            $model [dict get $device w] [dict get $device l] $current_a $low $high $corner $temp_c]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set i_a [current_a $dir $model $corner $temp_c $device $middle \
            [expr {$vds_v eq "diode" ? $middle : $vds_v}] $vsb_v]
        if {$i_a < $current_a} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The unit inverter of the replica (one finger of each polarity), which
# must be the TIA's unit so that the replica stands for every inverter.
proc ::rail::unit_inverter {sizes} {
    set n [dict get $sizes rail_rep_n]
    set p [dict get $sizes rail_rep_p]
    foreach polarity {n p} device [list $n $p] {
        set tia [dict get $sizes inv1_$polarity]
        if {abs([dict get $device l] - [dict get $tia l]) > 1e-9
            || abs([::tia::finger_width_um $device] - [::tia::finger_width_um $tia]) > 1e-9} {
            error "rail_rep_$polarity has L [dict get $device l] um and fingers of [::tia::finger_width_um $device] um, inv1_$polarity [dict get $tia l] um and [::tia::finger_width_um $tia] um: the replica must be made of the TIA's unit"
        }
    }
    set n_fw [::tia::finger_width_um $n]
    set p_fw [::tia::finger_width_um $p]
    return [dict create l_um [dict get $n l] n_width_um $n_fw p_width_um $p_fw \
        n_finger_width_um $n_fw p_finger_width_um $p_fw fingers [dict get $n ng]]
}

# ---- reference ----------------------------------------------------------------

# R of the reference resistor at a res corner and temperature.
proc ::rail::reference_ohm {dir sizes res_corner temp_c} {
    variable reference_resistor
    set rref [dict get $sizes rail_rref]
    return [::tables::resistor_ohm $dir $reference_resistor $res_corner $temp_c \
        [dict get $rref w] [dict get $rref l] [dict get $rref b]]
}

# The constant-gm loop at a current i_a of b2 and the mirror's diode: the
# loop's error V_GS(b1) - V_GS(b2) - I R (positive below the solution) and
# the nodes it sets. b1 is a diode, so V_DS = V_GS. b2 has its bulk on VSS,
# so V_SB = I R, and its drain sits on the mirror's diode, V_DS = VDD - V_SG
# of the diode - I R. b1 carries the mirror's copy, corrected for its V_DS.
proc ::rail::reference_loop {dir sizes corner temp_c vdd_v r_ohm i_a} {
    set mirror [dict get $sizes rail_mirror]
    set v_sg_v [vgs_for_current $dir sg13_lv_pmos $corner $temp_c $mirror $i_a diode]
    set v_ref_v [expr {$i_a * $r_ohm}]
    set v_gs2_v [vgs_for_current $dir sg13_lv_nmos $corner $temp_c [dict get $sizes rail_b2] $i_a \
        [expr {$vdd_v - $v_sg_v - $v_ref_v}] $v_ref_v]

    # b1 and the copy of the mirror meet at V(nb) = V_GS(b1)
    set v_gs1_v [vgs_for_current $dir sg13_lv_nmos $corner $temp_c [dict get $sizes rail_b1] $i_a diode]
    for {set k 0} {$k < 3} {incr k} {
        set copy_a [expr {$i_a * [mirror_ratio $dir $corner $temp_c $mirror $v_sg_v [expr {$vdd_v - $v_gs1_v}]]}]
        set v_gs1_v [vgs_for_current $dir sg13_lv_nmos $corner $temp_c [dict get $sizes rail_b1] $copy_a diode]
    }
    return [dict create error_v [expr {$v_gs1_v - $v_gs2_v - $v_ref_v}] v_sg_v $v_sg_v \
        v_nb_v $v_gs1_v v_nref_v $v_ref_v]
}

# Current of a mirror copy at source-drain voltage v_sd_v over that of the
# diode, at the diode's V_SG (same L and finger width).
proc ::rail::mirror_ratio {dir corner temp_c device v_sg_v v_sd_v} {
    set copy [current_a $dir sg13_lv_pmos $corner $temp_c $device $v_sg_v $v_sd_v]
    set diode [current_a $dir sg13_lv_pmos $corner $temp_c $device $v_sg_v $v_sg_v]
    return [expr {$copy / $diode}]
}

# The reference current (b2 and the mirror's diode) at a corner. A scan
# up from 0.1 uA in steps of two finds the first current at which the
# loop's error turns negative, and a bisection on log I between it and the
# step before ends there. Currents so small that a device would need a
# V_GS below the tables' are stepped over. The zero-current state is not a
# solution of the loop's error and is left out.
proc ::rail::reference {dir sizes corner res_corner temp_c vdd_v} {
    variable reference_cache
    set key [list $dir [dict get $sizes rail_b1] [dict get $sizes rail_b2] [dict get $sizes rail_mirror] \
        [dict get $sizes rail_rref] $corner $res_corner $temp_c $vdd_v]
    if {![info exists reference_cache($key)]} {
        set reference_cache($key) [find_reference $dir $sizes $corner $res_corner $temp_c $vdd_v]
    }
    return $reference_cache($key)
}

proc ::rail::find_reference {dir sizes corner res_corner temp_c vdd_v} {
    variable halvings
    variable scan_steps
    variable headroom_error_v
    set r_ohm [reference_ohm $dir $sizes $res_corner $temp_c]
    set what [format "%s, %s C, %s V, R = %.1f Ohm" $corner $temp_c $vdd_v $r_ohm]
    set low [expr {log(1e-7)}]
    set high ""
    set valid 0
    for {set k 0} {$k < $scan_steps} {incr k} {
        set trial [expr {$low + log(2.0)}]
        if {[catch {reference_loop $dir $sizes $corner $temp_c $vdd_v $r_ohm [expr {exp($trial)}]} loop]} {
            if {$valid} {
                set high $trial
                break
            }
            set low $trial
            continue
        }
        if {[dict get $loop error_v] <= 0} {
            if {!$valid} {
                error [format "rail: the constant-gm loop's solution lies below %.3g A, the least current the tables hold, at %s" \
                    [expr {exp($trial)}] $what]
            }
            set high $trial
            break
        }
        set valid 1
        set low $trial
    }
    if {$high eq ""} {
        error [format "rail: the constant-gm loop has no solution up to %.3g A at %s" [expr {exp($low)}] $what]
    }
    # a current past the tables (b2's drain squeezed below their V_DS) is
    # taken as one above the solution
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[catch {reference_loop $dir $sizes $corner $temp_c $vdd_v $r_ohm [expr {exp($middle)}]} loop]
                || [dict get $loop error_v] <= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set i_ref_a [expr {exp($low)}]
    set loop [reference_loop $dir $sizes $corner $temp_c $vdd_v $r_ohm $i_ref_a]
    if {[dict get $loop error_v] > $headroom_error_v} {
        error [format "rail: the constant-gm loop runs out of headroom at %.4g A, %.1f mV short of its solution, at %s: b2's V_DS leaves the tables" \
            $i_ref_a [expr {1e3 * [dict get $loop error_v]}] $what]
    }
    return [dict merge [dict create i_ref_a $i_ref_a r_ref_ohm $r_ohm] $loop]
}

# ---- regulation ------------------------------------------------------------------

# The unit inverter self-biased on a supply core_v: V_M and its current.
proc ::rail::unit_bias {dir sizes corner temp_c core_v} {
    set unit [unit_inverter $sizes]
    return [::tia::self_bias $dir $corner $temp_c $core_v [dict get $unit l_um] $unit]
}

# gm_n + gm_p in S of the unit inverter at its V_M on core_v.
proc ::rail::unit_gm_s {dir sizes corner temp_c core_v} {
    set unit [unit_inverter $sizes]
    set v_m_v [dict get [unit_bias $dir $sizes $corner $temp_c $core_v] v_m_v]
    set l_um [dict get $unit l_um]
    set n [::tia::device_figures $dir sg13_lv_nmos $corner $temp_c \
        [list w [dict get $unit n_width_um] l $l_um ng 1] $v_m_v $v_m_v 0]
    set p [::tia::device_figures $dir sg13_lv_pmos $corner $temp_c \
        [list w [dict get $unit p_width_um] l $l_um ng 1] [expr {$core_v - $v_m_v}] [expr {$core_v - $v_m_v}] 0]
    return [expr {[dict get $n gm] + [dict get $p gm]}]
}

# The sense device's drain: V_GS of the driver carrying the load's copy of
# the reference, with its drain taken at its gate.
proc ::rail::sense_drain_v {dir sizes corner temp_c vdd_v reference} {
    set load_a [expr {[dict get $reference i_ref_a] * [mirror_ratio $dir $corner $temp_c \
        [dict get $sizes rail_mirror] [dict get $reference v_sg_v] [dict get $reference v_sg_v]]}]
    return [vgs_for_current $dir sg13_lv_nmos $corner $temp_c [dict get $sizes rail_drv] $load_a diode]
}

# The replica's V_M in regulation, where the sense device (gate on V_M,
# drain at v_a_v) carries the reference device's current. "" when even a
# V_M at VDD does not reach it.
proc ::rail::regulated_v_m {dir sizes corner temp_c vdd_v sense_a v_a_v} {
    variable halvings
    set sense [dict get $sizes rail_sense]
    lassign [::tables::axis_range $dir mos sg13_lv_nmos $corner $temp_c [dict get $sense l] \
        [::tia::finger_width_um $sense] vgs_v] low high
    set high [expr {min($high, $vdd_v)}]
    if {[current_a $dir sg13_lv_nmos $corner $temp_c $sense $high $v_a_v] < $sense_a} {
        return ""
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[current_a $dir sg13_lv_nmos $corner $temp_c $sense $middle $v_a_v] < $sense_a} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The supply at which the unit inverter self-biases at v_m_v: V_M plus the
# pmos V_SG (drain at its gate) that carries the nmos's current. "" above
# VDD.
proc ::rail::core_for_v_m {dir sizes corner temp_c vdd_v v_m_v} {
    set unit [unit_inverter $sizes]
    set l_um [dict get $unit l_um]
    set n [list w [dict get $unit n_width_um] l $l_um ng 1]
    set p [list w [dict get $unit p_width_um] l $l_um ng 1]
    set unit_a [current_a $dir sg13_lv_nmos $corner $temp_c $n $v_m_v $v_m_v]
    set v_sd_max_v [expr {$vdd_v - $v_m_v}]
    if {[current_a $dir sg13_lv_pmos $corner $temp_c $p $v_sd_max_v $v_sd_max_v] < $unit_a} {
        return ""
    }
    return [expr {$v_m_v + [vgs_for_current $dir sg13_lv_pmos $corner $temp_c $p $unit_a diode]}]
}

# ---- saturation ---------------------------------------------------------------------

# Unit fingers on VCORE: every inverter of the TIA and the replica.
proc ::rail::core_fingers {sizes} {
    variable tia_inverters
    set fingers [dict get $sizes rail_rep_n ng]
    foreach stem $tia_inverters {
        incr fingers [dict get $sizes ${stem}_n ng]
    }
    return $fingers
}

# R_on of the pass device with its gate at VSS (V_GS = -VDD, V_SB = 0),
# from the pmos triode table of its L, scaled per um of width.
proc ::rail::pass_on_ohm {dir sizes corner temp_c vdd_v} {
    variable pass_table_finger_width_um
    set pass [dict get $sizes rail_pass]
    set r_on_w [dict get [::tables::query $dir triode sg13_lv_pmos $corner $temp_c [dict get $pass l] \
        $pass_table_finger_width_um [dict create vgs_v $vdd_v vsb_v 0.0]] r_on_w_ohm_um]
    return [expr {$r_on_w / [dict get $pass w]}]
}

# Current drawn from VCORE at core_v: the TIA's inverters and the replica,
# every unit finger at the unit's self-bias current.
proc ::rail::core_current_a {dir sizes corner temp_c core_v} {
    return [expr {[core_fingers $sizes] * [dict get [unit_bias $dir $sizes $corner $temp_c $core_v] i_d_a]}]
}

# VCORE with the pass device fully on, where VCORE = VDD - I_core(VCORE)
# R_on: a bisection of fixed count between VDD / 2 and VDD, because a
# plain iteration of that relation swings apart once R_on times the slope
# of I_core passes one.
proc ::rail::saturated_core_v {dir sizes corner temp_c vdd_v} {
    variable saturation_halvings
    set r_on_ohm [pass_on_ohm $dir $sizes $corner $temp_c $vdd_v]
    set low [expr {0.5 * $vdd_v}]
    set high $vdd_v
    if {$low + $r_on_ohm * [core_current_a $dir $sizes $corner $temp_c $low] > $vdd_v} {
        error [format "rail: the pass device of %s fingers drops more than half of VDD = %s V at %s, %s C" \
            [dict get $sizes rail_pass ng] $vdd_v $corner $temp_c]
    }
    for {set i 0} {$i < $saturation_halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle + $r_on_ohm * [core_current_a $dir $sizes $corner $temp_c $middle] < $vdd_v} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---- the rail at a corner -------------------------------------------------------------

# VCORE, the reference current and the unit gm at a corner. Returns a dict:
# core_v, i_ref_a, regulated (1, or 0 where the rail saturates), unit_gm_s,
# core_current_a, v_m_v.
proc ::rail::operating_point {dir sizes corner res_corner temp_c vdd_v} {
    check_sizes sizes $sizes
    # the unit inverter first, so that a corner without tables is named
    # as such and not taken for a loop without a solution
    unit_bias $dir $sizes $corner $temp_c $vdd_v
    set reference [reference $dir $sizes $corner $res_corner $temp_c $vdd_v]
    set i_ref_a [dict get $reference i_ref_a]

    # the reference device's copy into the sense node
    set v_a_v [sense_drain_v $dir $sizes $corner $temp_c $vdd_v $reference]
    set ratio [expr {double([dict get $sizes rail_ref w]) / [dict get $sizes rail_mirror w]}]
    set sense_a [expr {$ratio * $i_ref_a * [mirror_ratio $dir $corner $temp_c [dict get $sizes rail_mirror] \
        [dict get $reference v_sg_v] [expr {$vdd_v - $v_a_v}]]}]

    # The rail regulates where the pass device, fully on, could lift VCORE
    # above the replica's level: VDD - I_core R_on rises above it there.
    set regulated 0
    set v_m_v [regulated_v_m $dir $sizes $corner $temp_c $vdd_v $sense_a $v_a_v]
    if {$v_m_v ne ""} {
        set regulated_v [core_for_v_m $dir $sizes $corner $temp_c $vdd_v $v_m_v]
        if {$regulated_v ne "" && $regulated_v < $vdd_v - [pass_on_ohm $dir $sizes $corner $temp_c $vdd_v] \
                * [core_current_a $dir $sizes $corner $temp_c $regulated_v]} {
            set core_v $regulated_v
            set regulated 1
        }
    }
    if {!$regulated} {
        set core_v [saturated_core_v $dir $sizes $corner $temp_c $vdd_v]
    }
    return [dict create core_v $core_v i_ref_a $i_ref_a regulated $regulated \
        unit_gm_s [unit_gm_s $dir $sizes $corner $temp_c $core_v] \
        core_current_a [core_current_a $dir $sizes $corner $temp_c $core_v] \
        v_m_v [dict get [unit_bias $dir $sizes $corner $temp_c $core_v] v_m_v] \
        sense_a $sense_a r_ref_ohm [dict get $reference r_ref_ohm]]
}

# ---- inverses for sizing ---------------------------------------------------------------

# The reference current at which the rail holds the unit inverter at a gm
# of unit_gm_s: the supply at which the unit has that gm (VDD up to the
# tables' end), and the reference that puts the replica there. The
# driver's and the mirror's nodes depend on the reference itself, so they
# are found in a fixed count of passes.
proc ::rail::reference_for_unit_gm {dir sizes corner temp_c vdd_v unit_gm_s} {
    variable halvings
    set unit [unit_inverter $sizes]
    lassign [::tables::axis_range $dir mos sg13_lv_pmos $corner $temp_c [dict get $unit l_um] \
        [dict get $unit p_finger_width_um] vds_v] - table_v
    set low [expr {0.5 * $vdd_v}]
    set high $table_v
    if {[unit_gm_s $dir $sizes $corner $temp_c $high] < $unit_gm_s} {
        error [format "rail: the unit inverter reaches no gm of %.4g uS below a supply of %g V at %s, %s C" \
            [expr {1e6 * $unit_gm_s}] $high $corner $temp_c]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[unit_gm_s $dir $sizes $corner $temp_c $middle] < $unit_gm_s} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set core_v [expr {($low + $high) / 2.0}]
    set v_m_v [dict get [unit_bias $dir $sizes $corner $temp_c $core_v] v_m_v]

    # the sense current at that V_M, then the reference that gives it
    set sense [dict get $sizes rail_sense]
    set mirror [dict get $sizes rail_mirror]
    set ratio [expr {double([dict get $sizes rail_ref w]) / [dict get $mirror w]}]
    set v_a_v $v_m_v
    for {set k 0} {$k < 4} {incr k} {
        set sense_a [current_a $dir sg13_lv_nmos $corner $temp_c $sense $v_m_v $v_a_v]
        if {$k == 0} {
            set i_ref_a [expr {$sense_a / $ratio}]
        }
        set v_sg_v [vgs_for_current $dir sg13_lv_pmos $corner $temp_c $mirror $i_ref_a diode]
        set v_a_v [sense_drain_v $dir $sizes $corner $temp_c $vdd_v [dict create i_ref_a $i_ref_a v_sg_v $v_sg_v]]
        set i_ref_a [expr {$sense_a / ($ratio * [mirror_ratio $dir $corner $temp_c $mirror $v_sg_v [expr {$vdd_v - $v_a_v}]])}]
    }
    return [dict create i_ref_a $i_ref_a core_v $core_v v_m_v $v_m_v]
}

# The resistance that sets the constant-gm loop's current at i_ref_a, by
# a bisection between 0 and r_max_ohm (the loop's error falls as R rises).
# A current that needs more than r_max_ohm fails with the errorcode
# RAIL REFERENCE_OHM_OUT_OF_RANGE, so that the search can tell it from
# other failures and count the candidate as unreachable.
proc ::rail::reference_ohm_for_current {dir sizes corner temp_c vdd_v i_ref_a r_max_ohm} {
    variable halvings
    set low 0.0
    set high $r_max_ohm
    if {[dict get [reference_loop $dir $sizes $corner $temp_c $vdd_v $high $i_ref_a] error_v] > 0} {
        throw {RAIL REFERENCE_OHM_OUT_OF_RANGE} [format "rail: %.4g A needs more than %.1f Ohm in the reference at %s, %s C" \
            $i_ref_a $r_max_ohm $corner $temp_c]
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [reference_loop $dir $sizes $corner $temp_c $vdd_v $middle $i_ref_a] error_v] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
