# Sizing of the adaptive TIA against every corner at once. Each candidate gets
# the least R_G0 and M_GF (M_LF tracking) that keep both ends of the settings
# inside V_C's range. Rows become constraints in order where some candidate
# meets them, and the least worst shortfall of the rest decides.

package require Tcl 8.6

namespace eval ::size {
    variable kit_min_length_um 0.13
    variable grid_um 0.01
    # the specification's rows as the benches print their figures
    variable row_figures {
        tz_high_gain tz_high_dbohm
        tz_low_gain tz_low_dbohm
        bw_every_setting bw_min_ghz
        bw_ratio bw_ratio
        peaking peaking_max_db
        noise_500m in_500meg_max_parthz
    }
    # the order in which rows become constraints, and how each row's
    # shortfall is scaled: by its limit, by the limit's excess over one, or
    # by the span between the two gain rows
    variable row_order {tz_high_gain tz_low_gain peaking bw_ratio noise_500m bw_every_setting}
    variable row_ranges {
        tz_high_gain gain_span
        tz_low_gain gain_span
        peaking limit
        bw_ratio excess_over_one
        noise_500m limit
        bw_every_setting limit
    }
    variable choice_keys {
        inverter_l_um n_finger_width_um p_finger_width_um inv1_fingers
        load1_over_inv1 stage3_over_stage1 r_lf_over_r_gf refine_count feedback_l_um feedback_finger_width_um
        rppd_unit vc_margin_v max_feedback_fingers max_resistor_units
        search_settings_dbohm search_points_per_decade allowances rail
    }
    variable rail_keys {
        replica_fingers sense_fingers bias_l_um bias_finger_width_um b1_fingers
        b2_fingers mirror_l_um mirror_finger_width_um mirror_fingers ref_fingers
        driver startup pass_l_um pass_finger_width_um max_pass_fingers drop_limit_mv
        drop_fraction rref_w_um slow_cold_corner reference_gm_margin zero_resistor
        cmim_unit compensation_units decap_units
    }
    # the rail's entries of a sizes file, in their order
    variable rail_entries {
        rail_rep_n rail_rep_p rail_sense rail_b1 rail_b2 rail_mirror rail_ref rail_drv
        rail_su1 rail_su2 rail_su3 rail_pass rail_rref rail_rz rail_cc rail_cdec
    }
    # lengths of the reference's resistor are drawn on this grid
    variable rref_grid_um 0.01
    # rail figures of a run, by their conditions
    variable cache
    array set cache {}
    variable worker_script [file join [file dirname [file normalize [info script]]] size_worker.tcl]
}

# ---- targets -------------------------------------------------------------------

proc ::size::read_targets {path} {
    set targets [::tia::read_dict_file $path tia_targets targets]
    check_targets $path $targets
    return $targets
}

proc ::size::require {path dictionary keys what} {
    if {[catch {dict size $dictionary}]} {
        error "$path: $what is not a dict"
    }
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            error "$path: $what gives no $key"
        }
    }
    dict for {key value} $dictionary {
        if {$key ni $keys} {
            error "$path: $what has an unknown key $key (known: [join $keys {, }])"
        }
    }
}

proc ::size::require_numbers {path values what {positive 1}} {
    if {[llength $values] == 0} {
        error "$path: $what is empty"
    }
    foreach value $values {
        if {![string is double -strict $value] || ($positive && $value <= 0)} {
            error "$path: $what holds '$value', not a [expr {$positive ? {positive } : {}}]number"
        }
    }
}

proc ::size::require_whole {path values what} {
    require_numbers $path $values $what
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$path: $what holds '$value', not a whole number"
        }
    }
}

proc ::size::check_targets {path targets} {
    variable row_figures
    variable choice_keys
    variable kit_min_length_um
    require $path $targets {settings_dbohm photodiode_f load_f rows corners choices} tia_targets

    set settings [dict get $targets settings_dbohm]
    require_numbers $path $settings settings_dbohm
    if {[llength $settings] < 2 || [lsort -real -decreasing -unique $settings] ne $settings} {
        error "$path: settings_dbohm must hold two or more settings from high gain to low, each once"
    }
    foreach key {photodiode_f load_f} {
        require_numbers $path [list [dict get $targets $key]] $key
    }

    # rows
    set rows [dict get $targets rows]
    require $path $rows [dict keys $row_figures] rows
    dict for {name row} $rows {
        if {[catch {dict size $row}] || [dict size $row] != 1 || [lindex $row 0] ni {min max}} {
            error "$path: row $name must be {min LIMIT} or {max LIMIT}"
        }
        require_numbers $path [list [lindex $row 1]] "row $name's limit" 0
    }
    dict for {name row} $rows {
        if {[row_range $rows $name] <= 0} {
            error "$path: row $name leaves no range to weigh a shortfall against"
        }
    }

    # corners
    set corners [dict get $targets corners]
    if {[catch {dict size $corners}] || [dict size $corners] == 0} {
        error "$path: corners must be a dict of one or more corners"
    }
    dict for {name corner} $corners {
        require $path $corner {process vdd_v temp_c res} "corner $name"
        require_numbers $path [list [dict get $corner vdd_v]] "corner $name vdd_v"
        require_numbers $path [list [dict get $corner temp_c]] "corner $name temp_c" 0
        if {[dict get $corner res] ni {typ bcs wcs}} {
            error "$path: corner $name res is '[dict get $corner res]', not typ, bcs or wcs"
        }
    }

    # choices
    set choices [dict get $targets choices]
    require $path $choices $choice_keys choices
    foreach key {inverter_l_um feedback_l_um} {
        require_numbers $path [dict get $choices $key] $key
        foreach l_um [dict get $choices $key] {
            if {$l_um < $kit_min_length_um - 1e-9} {
                error "$path: $key: length $l_um um is below the kit's $kit_min_length_um um"
            }
        }
    }
    foreach key {n_finger_width_um p_finger_width_um feedback_finger_width_um} {
        require_numbers $path [list [dict get $choices $key]] $key
        check_grid $path $key [dict get $choices $key]
    }
    foreach l_um [concat [dict get $choices inverter_l_um] [dict get $choices feedback_l_um]] {
        check_grid $path length $l_um
    }
    require_whole $path [dict get $choices inv1_fingers] inv1_fingers
    foreach key {load1_over_inv1 stage3_over_stage1 r_lf_over_r_gf search_settings_dbohm} {
        require_numbers $path [dict get $choices $key] $key
    }
    foreach setting [dict get $choices search_settings_dbohm] {
        if {$setting ni $settings} {
            error "$path: search setting $setting is not one of settings_dbohm"
        }
    }
    foreach key {max_feedback_fingers max_resistor_units search_points_per_decade refine_count} {
        require_whole $path [list [dict get $choices $key]] $key
    }
    require_numbers $path [list [dict get $choices vc_margin_v]] vc_margin_v 0
    set unit [dict get $choices rppd_unit]
    require $path $unit {w_um l_um} rppd_unit
    require_numbers $path [dict values $unit] rppd_unit
    check_rail $path [dict get $choices rail]
    set allowances [dict get $choices allowances]
    require $path $allowances [dict values $row_figures] allowances
    dict for {figure allowance} $allowances {
        if {[llength $allowance] != 2} {
            error "$path: allowance of $figure must be {scale offset}"
        }
        require_numbers $path [lindex $allowance 0] "allowance scale of $figure"
        require_numbers $path [lindex $allowance 1] "allowance offset of $figure" 0
    }
}

# The rail's choices: counts whole, dimensions positive and on the grid.
proc ::size::check_rail {path rail} {
    variable rail_keys
    variable kit_min_length_um
    require $path $rail $rail_keys "rail choices"
    foreach key {replica_fingers sense_fingers b1_fingers b2_fingers mirror_fingers
            ref_fingers max_pass_fingers compensation_units decap_units} {
        require_whole $path [list [dict get $rail $key]] "rail $key"
    }
    foreach key {bias_l_um bias_finger_width_um mirror_l_um mirror_finger_width_um pass_l_um
            pass_finger_width_um rref_w_um} {
        require_numbers $path [list [dict get $rail $key]] "rail $key"
        check_grid $path "rail $key" [dict get $rail $key]
    }
    foreach key {bias_l_um mirror_l_um pass_l_um} {
        if {[dict get $rail $key] < $kit_min_length_um - 1e-9} {
            error "$path: rail $key: length [dict get $rail $key] um is below the kit's $kit_min_length_um um"
        }
    }
    foreach key {drop_limit_mv drop_fraction} {
        require_numbers $path [list [dict get $rail $key]] "rail $key"
    }
    require_numbers $path [dict get $rail reference_gm_margin] \
        "rail reference_gm_margin (the reference current as a multiple of the slow-cold unit's)"
    if {[dict get $rail drop_fraction] > 1} {
        error "$path: rail drop_fraction is [dict get $rail drop_fraction], more than the whole drop limit"
    }
    set driver [dict get $rail driver]
    require $path $driver {l_um finger_width_um fingers} "rail driver"
    require_numbers $path [dict values $driver] "rail driver"
    require_whole $path [list [dict get $driver fingers]] "rail driver fingers"
    set startup [dict get $rail startup]
    require $path $startup {su1 su2 su3} "rail startup"
    dict for {name device} $startup {
        require $path $device {w l ng} "rail startup $name"
        require_numbers $path [dict values $device] "rail startup $name"
        require_whole $path [list [dict get $device ng]] "rail startup $name ng"
    }
    foreach key {zero_resistor cmim_unit} {
        require $path [dict get $rail $key] {w_um l_um} "rail $key"
        require_numbers $path [dict values [dict get $rail $key]] "rail $key"
    }
    set corner [dict get $rail slow_cold_corner]
    require $path $corner {process vdd_v temp_c res} "rail slow_cold_corner"
    require_numbers $path [list [dict get $corner vdd_v]] "rail slow_cold_corner vdd_v"
    require_numbers $path [list [dict get $corner temp_c]] "rail slow_cold_corner temp_c" 0
    if {[dict get $corner res] ni {typ bcs wcs}} {
        error "$path: rail slow_cold_corner res is '[dict get $corner res]', not typ, bcs or wcs"
    }
}

# A drawn dimension must lie on the 10 nm grid.
proc ::size::check_grid {path what value_um} {
    variable grid_um
    set steps [expr {$value_um / $grid_um}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$path: $what $value_um um is not a multiple of 10 nm"
    }
}

# ---- sizes of a candidate ------------------------------------------------------------

# The inverters of a candidate. inv2 has as many fingers as inv1 and load1
# together (W3 = W1 + W2), and stage 3 is the pair of inv1 and inv2 scaled
# by stage3_fingers / inv1_fingers.
proc ::size::inverter_sizes {choices l_um inv1_fingers load1_fingers inv3_fingers load3_fingers} {
    set fingers [dict create inv1 $inv1_fingers load1 $load1_fingers \
        inv2 [expr {$inv1_fingers + $load1_fingers}] inv3 $inv3_fingers load3 $load3_fingers]
    set sizes {}
    dict for {stem count} $fingers {
        foreach polarity {n p} {
            set finger_width_um [dict get $choices ${polarity}_finger_width_um]
            dict set sizes ${stem}_$polarity [list w [width_um $count $finger_width_um] l $l_um ng $count]
        }
    }
    return $sizes
}

proc ::size::width_um {fingers finger_width_um} {
    return [format %.3f [expr {$fingers * $finger_width_um}]]
}

proc ::size::feedback_sizes {choices gf_fingers lf_fingers rg_units rl_units} {
    set l_um [dict get $choices feedback_l_um]
    set finger_width_um [dict get $choices feedback_finger_width_um]
    set unit [dict get $choices rppd_unit]
    return [dict create \
        mgf [list w [width_um $gf_fingers $finger_width_um] l $l_um ng $gf_fingers] \
        mlf [list w [width_um $lf_fingers $finger_width_um] l $l_um ng $lf_fingers] \
        rg0 [list w [dict get $unit w_um] l [dict get $unit l_um] b 0 units $rg_units] \
        rl0 [list w [dict get $unit w_um] l [dict get $unit l_um] b 0 units $rl_units]]
}

# A whole count n times ratio, or "" when it is not whole.
proc ::size::whole_times {n ratio} {
    set product [expr {$n * $ratio}]
    if {abs($product - round($product)) > 1e-9} {
        return ""
    }
    return [expr {int(round($product))}]
}

# ---- the rail -------------------------------------------------------------------------

# The rail's sizes from its choices. The replica and the sense device are
# made of the inverters' unit at their L; the reference's resistor and the
# pass device take the lengths and counts that the search gives them.
proc ::size::rail_sizes {choices l_um rref_l_um pass_fingers} {
    set rail [dict get $choices rail]
    set n_fw [dict get $choices n_finger_width_um]
    set p_fw [dict get $choices p_finger_width_um]
    set bias_l [dict get $rail bias_l_um]
    set bias_fw [dict get $rail bias_finger_width_um]
    set mirror_l [dict get $rail mirror_l_um]
    set mirror_fw [dict get $rail mirror_finger_width_um]
    set mirror [dict get $rail mirror_fingers]
    set ref [dict get $rail ref_fingers]
    set driver [dict get $rail driver]
    set sizes [dict create]
    foreach {name count fw l} [list \
            rail_rep_n [dict get $rail replica_fingers] $n_fw $l_um \
            rail_rep_p [dict get $rail replica_fingers] $p_fw $l_um \
            rail_sense [dict get $rail sense_fingers] $n_fw $l_um \
            rail_b1 [dict get $rail b1_fingers] $bias_fw $bias_l \
            rail_b2 [dict get $rail b2_fingers] $bias_fw $bias_l \
            rail_mirror $mirror $mirror_fw $mirror_l \
            rail_ref $ref $mirror_fw $mirror_l \
            rail_drv [dict get $driver fingers] [dict get $driver finger_width_um] [dict get $driver l_um]] {
        dict set sizes $name [list w [width_um $count $fw] l $l ng $count]
    }
    dict for {name device} [dict get $rail startup] {
        dict set sizes rail_$name [list w [dict get $device w] l [dict get $device l] ng [dict get $device ng]]
    }
    dict set sizes rail_pass [list w [width_um $pass_fingers [dict get $rail pass_finger_width_um]] \
        l [dict get $rail pass_l_um] ng $pass_fingers]
    dict set sizes rail_rref [list w [dict get $rail rref_w_um] l $rref_l_um b 0]
    set zero [dict get $rail zero_resistor]
    dict set sizes rail_rz [list w [dict get $zero w_um] l [dict get $zero l_um] b 0]
    set unit [dict get $rail cmim_unit]
    foreach {name key} {rail_cc compensation_units rail_cdec decap_units} {
        dict set sizes $name [list w [dict get $unit w_um] l [dict get $unit l_um] m [dict get $rail $key]]
    }
    return $sizes
}

# The slow-cold corner of the rail's choices as {process res temp_c vdd_v}.
proc ::size::slow_cold {choices} {
    set corner [dict get $choices rail slow_cold_corner]
    return [list [dict get $corner process] [dict get $corner res] [dict get $corner temp_c] \
        [dict get $corner vdd_v]]
}

# The length of the reference's resistor. At the slow-cold corner the
# constant-gm loop must give the reference at which the rail would hold the
# unit inverter at reference_gm_margin times the gm it has there on VDD;
# the margin keeps the rail saturated there under mismatch. The length is
# rounded to the drawing grid.
proc ::size::rref_length_um {dir choices sizes} {
    variable rref_grid_um
    variable cache
    set key [list rref $dir [dict get $choices rail] [dict get $sizes rail_rep_n] [dict get $sizes rail_rep_p]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    lassign [slow_cold $choices] process res temp_c vdd_v
    set target_s [expr {[dict get $choices rail reference_gm_margin] \
        * [::rail::unit_gm_s $dir $sizes $process $temp_c $vdd_v]}]
    set reference [::rail::reference_for_unit_gm $dir $sizes $process $temp_c $vdd_v $target_s]
    set i_ref_a [dict get $reference i_ref_a]

    set device $::rail::reference_resistor
    set w_um [dict get $choices rail rref_w_um]
    set lengths [::tables::resistor_lengths $dir $device $res $temp_c]
    set low [lindex $lengths 0]
    set high [lindex $lengths end]
    set r_max_ohm [::tables::resistor_ohm $dir $device $res $temp_c $w_um $high 0]
    set r_ohm [::rail::reference_ohm_for_current $dir $sizes $process $temp_c $vdd_v $i_ref_a $r_max_ohm]
    if {$r_ohm < [::tables::resistor_ohm $dir $device $res $temp_c $w_um $low 0]} {
        error [format "rail: the reference needs %.1f Ohm of %s, less than the table's shortest length (%s um) gives" \
            $r_ohm $device $low]
    }
    for {set i 0} {$i < $::rail::halvings} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::tables::resistor_ohm $dir $device $res $temp_c $w_um $middle 0] < $r_ohm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set l_um [format %.2f [expr {round(($low + $high) / 2.0 / $rref_grid_um) * $rref_grid_um}]]
    set cache($key) [dict create l_um $l_um target_gm_s $target_s i_ref_a $i_ref_a r_ohm $r_ohm]
    return $cache($key)
}

# The least pass fingers for which VDD - VCORE stays within drop_fraction
# of drop_limit_mv at the slow-cold corner, pass gate at VSS. The core
# current is taken at VCORE = VDD less that drop: it rises with VCORE, so a
# device that holds the drop there holds it at the drop it settles at.
proc ::size::least_pass_fingers {dir choices sizes} {
    set rail [dict get $choices rail]
    lassign [slow_cold $choices] process res temp_c vdd_v
    set limit_v [expr {[dict get $rail drop_fraction] * [dict get $rail drop_limit_mv] / 1000.0}]
    set core_a [::rail::core_current_a $dir $sizes $process $temp_c [expr {$vdd_v - $limit_v}]]
    set most [dict get $rail max_pass_fingers]
    for {set fingers 1} {$fingers <= $most} {incr fingers} {
        set trial [dict merge $sizes [rail_sizes $choices [dict get $sizes rail_rep_n l] \
            [dict get $sizes rail_rref l] $fingers]]
        if {$core_a * [::rail::pass_on_ohm $dir $trial $process $temp_c $vdd_v] <= $limit_v} {
            return $fingers
        }
    }
    return ""
}

# The rail of a candidate: its sizes with the resistor's length for the
# reference margin and the pass fingers that the search gives, and VCORE
# at every corner. A rail whose reference needs more resistance than the
# resistor's table reaches, or that cannot hold rail_drop at the
# slow-cold corner, carries the reason instead.
proc ::size::candidate_rail {dir targets inverters l_um margin} {
    set choices [dict get $targets choices]
    dict set choices rail reference_gm_margin $margin
    set placeholder [dict merge $inverters [rail_sizes $choices $l_um 10.0 1]]
    try {
        set reference [rref_length_um $dir $choices $placeholder]
    } trap {RAIL REFERENCE_OHM_OUT_OF_RANGE} {message} {
        return [dict create unreachable $message]
    }
    set rail [rail_sizes $choices $l_um [dict get $reference l_um] 1]
    set fingers [least_pass_fingers $dir $choices [dict merge $inverters $rail]]
    lassign [slow_cold $choices] process res temp_c vdd_v
    if {$fingers eq ""} {
        return [dict create unreachable [format "no pass device up to %d fingers keeps the drop within its share at %s, %s C, %s V" \
            [dict get $choices rail max_pass_fingers] $process $temp_c $vdd_v]]
    }
    set rail [rail_sizes $choices $l_um [dict get $reference l_um] $fingers]
    set sizes [dict merge $inverters $rail]
    set slow_cold_point [dict get [rail_points $dir $sizes [dict create slow_cold [dict get $choices rail slow_cold_corner]]] slow_cold]
    set drop_mv [expr {1e3 * ($vdd_v - [dict get $slow_cold_point core_v])}]
    if {$drop_mv > [dict get $choices rail drop_limit_mv]} {
        return [dict create unreachable [format "the rail regulates at the slow-cold corner, %.1f mV below VDD, past rail_drop's %s mV" \
            $drop_mv [dict get $choices rail drop_limit_mv]]]
    }
    return [dict create sizes $rail reference $reference pass_fingers $fingers drop_mv $drop_mv \
        cores [rail_points $dir $sizes [dict get $targets corners]]]
}

# The rail's operating point at every corner.
proc ::size::rail_points {dir sizes corners} {
    variable cache
    set points {}
    dict for {name corner} $corners {
        set key [list point $dir $sizes $corner]
        if {![info exists cache($key)]} {
            set cache($key) [::rail::operating_point $dir $sizes [dict get $corner process] \
                [dict get $corner res] [dict get $corner temp_c] [dict get $corner vdd_v]]
        }
        dict set points $name $cache($key)
    }
    return $points
}

# ---- corners -----------------------------------------------------------------------

# The context of every corner. cores gives each corner's VCORE (the
# rail's), and a corner that it does not name runs from VDD.
proc ::size::contexts {dir sizes corners {cores ""}} {
    set contexts {}
    dict for {name corner} $corners {
        set core_v [expr {[dict exists $cores $name] ? [dict get $cores $name core_v] : ""}]
        dict set contexts $name [::tia::context $dir $sizes [dict get $corner process] \
            [dict get $corner res] [dict get $corner temp_c] [dict get $corner vdd_v] $core_v]
    }
    return $contexts
}

# Sizes swapped into every corner's context; the operating point stays.
proc ::size::with_sizes {contexts sizes} {
    set result {}
    dict for {name context} $contexts {
        dict set result $name [dict replace $context sizes $sizes]
    }
    return $result
}

# The least R_G0 units (with whole R_L0 units) that leave the high-gain
# setting above VC_MIN + margin at every corner, or "" if none up to the
# most.
proc ::size::least_r_g0_units {contexts choices ratio high_dbohm} {
    set margin_v [dict get $choices vc_margin_v]
    for {set units 1} {$units <= [dict get $choices max_resistor_units]} {incr units} {
        set rl_units [whole_times $units $ratio]
        if {$rl_units eq "" || $rl_units > [dict get $choices max_resistor_units]} {
            continue
        }
        set trial [feedback_sizes $choices 1 1 $units $rl_units]
        set reached 1
        dict for {name context} $contexts {
            set sizes [dict merge [dict get $context sizes] $trial]
            set v_c_v [expr {$::tia::vc_margin_v + $margin_v}]
            if {[::tia::tz_dbohm_at [dict replace $context sizes $sizes] $v_c_v] <= $high_dbohm} {
                set reached 0
                break
            }
        }
        if {$reached} {
            return [list $units $rl_units]
        }
    }
    return ""
}

# The least M_GF fingers (with whole M_LF fingers, W_LF / W_GF = R_G0 / R_L0)
# that bring the low-gain setting below VC_MAX - margin at every corner, or
# "" if none up to the most.
proc ::size::least_feedback_fingers {contexts choices rg_units rl_units low_dbohm} {
    set margin_v [dict get $choices vc_margin_v]
    set most [dict get $choices max_feedback_fingers]
    for {set gf 1} {$gf <= $most} {incr gf} {
        set lf [whole_times $gf [expr {double($rg_units) / $rl_units}]]
        if {$lf eq "" || $lf < 1} {
            continue
        }
        set trial [feedback_sizes $choices $gf $lf $rg_units $rl_units]
        set reached 1
        dict for {name context} $contexts {
            set sizes [dict merge [dict get $context sizes] $trial]
            set v_c_v [expr {[dict get $context vdd_v] + $::tia::vc_rail_above_vdd_v \
                - $::tia::vc_margin_v - $margin_v}]
            if {[::tia::tz_dbohm_at [dict replace $context sizes $sizes] $v_c_v] >= $low_dbohm} {
                set reached 0
                break
            }
        }
        if {$reached} {
            return [list $gf $lf]
        }
    }
    return ""
}

# ---- figures --------------------------------------------------------------------------

# The model's figures of one setting at one corner, with the V_C found as the
# benches find it (at a bound when out of reach).
proc ::size::setting_figures {context setting_dbohm frequencies} {
    set search [::tia::vc_search $context $setting_dbohm]
    set at [::tia::model_at $context [dict get $search v_c_v] $frequencies]
    return [dict merge [dict get $at model] $search]
}

# A corner's row figures from its settings' figures, in the order of
# the settings (high gain first).
proc ::size::corner_figures {per_setting} {
    set bandwidths {}
    set peakings {}
    set noises {}
    foreach figures $per_setting {
        lappend bandwidths [dict get $figures bw_3db_ghz]
        lappend peakings [dict get $figures peaking_db]
        lappend noises [dict get $figures noise_500m_parthz]
    }
    set bw_min [least $bandwidths]
    return [dict create \
        tz_high_dbohm [dict get [lindex $per_setting 0] tz_dbohm] \
        tz_low_dbohm [dict get [lindex $per_setting end] tz_dbohm] \
        bw_min_ghz $bw_min \
        bw_ratio [expr {[greatest $bandwidths] / $bw_min}] \
        peaking_max_db [greatest $peakings] \
        in_500meg_max_parthz [greatest $noises]]
}

proc ::size::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc ::size::greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# The figure as judged: the model's reading times the allowance's scale,
# plus its offset (what the extracted layout has read against the model).
proc ::size::judged {value allowance} {
    lassign $allowance scale offset
    return [expr {$value * $scale + $offset}]
}

# The range against which a row's shortfall is weighed: its limit, the
# limit's excess over one, or the span between the two gain rows.
proc ::size::row_range {rows name} {
    variable row_ranges
    set limit [lindex [dict get $rows $name] 1]
    switch -- [dict get $row_ranges $name] {
        limit {
            return [expr {abs($limit)}]
        }
        excess_over_one {
            return [expr {$limit - 1.0}]
        }
        gain_span {
            return [expr {abs([lindex [dict get $rows tz_high_gain] 1] - [lindex [dict get $rows tz_low_gain] 1])}]
        }
    }
    error "row $name has no range"
}

# The room of a judged figure inside its limit, as a fraction of the
# row's range: negative, the shortfall, when the row is missed.
proc ::size::room {row_limit range value} {
    lassign $row_limit sense limit
    if {$sense eq "min"} {
        return [expr {($value - $limit) / $range}]
    }
    return [expr {($limit - $value) / $range}]
}

# Every row at every corner: a list of {row corner figure judged room}.
proc ::size::judge {targets corner_figures} {
    variable row_figures
    set rows [dict get $targets rows]
    set allowances [dict get $targets choices allowances]
    set entries {}
    dict for {corner figures} $corner_figures {
        dict for {row figure} $row_figures {
            set value [dict get $figures $figure]
            set judged [judged $value [dict get $allowances $figure]]
            lappend entries [list $row $corner $value $judged \
                [room [dict get $rows $row] [row_range $rows $row] $judged]]
        }
    }
    return $entries
}

# The entry of least room; the first of equal ones.
proc ::size::worst_entry {entries} {
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 4] < [lindex $worst 4]} {
            set worst $entry
        }
    }
    return $worst
}

# ---- the objective ----------------------------------------------------------------

# Whether a candidate meets each of the rows at every corner.
proc ::size::meets {candidate rows} {
    foreach entry [dict get $candidate entries] {
        if {[lindex $entry 0] in $rows && [lindex $entry 4] < 0} {
            return 0
        }
    }
    return 1
}

# The worst shortfall over the rows not kept, as a fraction of each
# row's range; 0 when every row is met.
proc ::size::shortfall {candidate kept} {
    set worst 0.0
    foreach entry [dict get $candidate entries] {
        if {[lindex $entry 0] ni $kept} {
            set worst [expr {max($worst, -[lindex $entry 4])}]
        }
    }
    return $worst
}

# The rows that become constraints: in the order of row_order, each row
# that some candidate meets together with the rows kept before it. A
# candidate that reaches no setting counts for none.
proc ::size::constraints {candidates} {
    variable row_order
    set kept {}
    foreach row $row_order {
        set trial [concat $kept [list $row]]
        foreach candidate $candidates {
            if {[dict exists $candidate entries] && [meets $candidate $trial]} {
                set kept $trial
                break
            }
        }
    }
    return $kept
}

# The candidates that reach their settings in the objective's order:
# those that meet every constraint first, by least worst shortfall over
# the other rows, then by least supply current; then the rest, by least
# worst shortfall over every row. Equals keep their order.
proc ::size::ranked {candidates} {
    set pool {}
    foreach candidate $candidates {
        if {[dict exists $candidate entries]} {
            lappend pool $candidate
        }
    }
    set kept [constraints $pool]
    set feasible {}
    set rest {}
    foreach candidate $pool {
        if {[meets $candidate $kept]} {
            lappend feasible $candidate
        } else {
            lappend rest $candidate
        }
    }
    return [concat [lsort -command [list ::size::compare $kept] $feasible] \
        [lsort -command [list ::size::compare {}] $rest]]
}

proc ::size::compare {kept a b} {
    set a_shortfall [shortfall $a $kept]
    set b_shortfall [shortfall $b $kept]
    if {$a_shortfall != $b_shortfall} {
        return [expr {$a_shortfall < $b_shortfall ? -1 : 1}]
    }
    set a_cost [dict get $a cost]
    set b_cost [dict get $b cost]
    if {$a_cost != $b_cost} {
        return [expr {$a_cost < $b_cost ? -1 : 1}]
    }
    return 0
}

# The first candidate of the objective's order, "" when none reaches its
# settings.
proc ::size::best {candidates} {
    return [lindex [ranked $candidates] 0]
}

# ---- the search ------------------------------------------------------------------

# The candidates of the choices in the search's order, each a dict of
# l_um, inv1_fingers, load1_fingers, stage3_over_stage1, inv3_fingers,
# load3_fingers, r_lf_over_r_gf and reference_gm_margin. Ratios that give
# no whole finger count are left out.
proc ::size::candidate_list {choices} {
    set specs {}
    foreach l_um [dict get $choices inverter_l_um] {
        foreach inv1_fingers [dict get $choices inv1_fingers] {
            foreach load1_ratio [dict get $choices load1_over_inv1] {
                set load1_fingers [whole_times $inv1_fingers $load1_ratio]
                if {$load1_fingers eq "" || $load1_fingers < 1} {
                    continue
                }
                foreach stage3_ratio [dict get $choices stage3_over_stage1] {
                    set inv3_fingers [whole_times $inv1_fingers $stage3_ratio]
                    set load3_fingers [whole_times [expr {$inv1_fingers + $load1_fingers}] $stage3_ratio]
                    if {$inv3_fingers eq "" || $load3_fingers eq "" || $inv3_fingers < 1} {
                        continue
                    }
                    foreach margin [dict get $choices rail reference_gm_margin] {
                        foreach ratio [dict get $choices r_lf_over_r_gf] {
                            lappend specs [dict create l_um $l_um inv1_fingers $inv1_fingers \
                                load1_fingers $load1_fingers stage3_over_stage1 $stage3_ratio \
                                inv3_fingers $inv3_fingers load3_fingers $load3_fingers \
                                r_lf_over_r_gf $ratio reference_gm_margin $margin]
                        }
                    }
                }
            }
        }
    }
    return $specs
}

# One candidate of a spec of candidate_list: its sizes, its figures over
# the given settings at every corner, and its judged rows. A candidate
# whose rail or settings cannot be reached carries the reason instead.
proc ::size::candidate {dir targets spec settings frequencies} {
    set choices [dict get $targets choices]
    set all_settings [dict get $targets settings_dbohm]
    dict with spec {}
    set inverters [inverter_sizes $choices $l_um $inv1_fingers $load1_fingers $inv3_fingers $load3_fingers]
    set result $spec

    # the rail, then the operating point on its VCORE; placeholder
    # feedback sizes, which the operating point does not use
    set rail [candidate_rail $dir $targets $inverters $l_um $reference_gm_margin]
    if {[dict exists $rail unreachable]} {
        return [dict set result unreachable [dict get $rail unreachable]]
    }
    set inverters [dict merge $inverters [dict get $rail sizes]]
    dict set result rail $rail
    set sizes [dict merge $inverters [feedback_sizes $choices 1 1 1 1]]
    set contexts [contexts $dir $sizes [dict get $targets corners] [dict get $rail cores]]

    set resistors [least_r_g0_units $contexts $choices $r_lf_over_r_gf [lindex $all_settings 0]]
    if {$resistors eq ""} {
        return [dict set result unreachable "no R_G0 up to [dict get $choices max_resistor_units] units keeps the high-gain setting inside V_C's range"]
    }
    lassign $resistors rg_units rl_units
    set fingers [least_feedback_fingers $contexts $choices $rg_units $rl_units [lindex $all_settings end]]
    if {$fingers eq ""} {
        return [dict set result unreachable "no M_GF up to [dict get $choices max_feedback_fingers] fingers reaches the low-gain setting inside V_C's range"]
    }
    lassign $fingers gf_fingers lf_fingers
    set sizes [dict merge $inverters [feedback_sizes $choices $gf_fingers $lf_fingers $rg_units $rl_units]]
    return [dict merge $result [evaluate $targets [with_sizes $contexts $sizes] $settings $frequencies]]
}

# Figures of one set of sizes at every corner of the contexts: per setting,
# per corner, and the judged rows.
proc ::size::evaluate {targets contexts settings frequencies} {
    set per_corner {}
    set corner_figures {}
    dict for {corner context} $contexts {
        set per_setting {}
        foreach setting $settings {
            lappend per_setting [setting_figures $context $setting $frequencies]
        }
        dict set per_corner $corner $per_setting
        dict set corner_figures $corner [corner_figures $per_setting]
    }
    set entries [judge $targets $corner_figures]
    set sizes [dict get [lindex [dict values $contexts] 0] sizes]
    return [dict create sizes $sizes per_corner $per_corner corner_figures $corner_figures \
        entries $entries worst [worst_entry $entries] cost [supply_current_a $contexts $sizes]]
}

# Supply current of the inverters at the targets' first corner: the
# search's cost.
proc ::size::supply_current_a {contexts sizes} {
    set context [lindex [dict values $contexts] 0]
    set n [dict get $sizes inv1_n]
    set p [dict get $sizes inv1_p]
    set unit [dict create n_width_um [::tia::finger_width_um $n] p_width_um [::tia::finger_width_um $p] \
        n_finger_width_um [::tia::finger_width_um $n] p_finger_width_um [::tia::finger_width_um $p]]
    set bias [::tia::self_bias [dict get $context dir] [dict get $context corner] \
        [dict get $context temp_c] [dict get $context core_v] [dict get $n l] $unit]
    set fingers 0
    foreach stem {inv1 load1 inv2 inv3 load3} {
        incr fingers [dict get $sizes ${stem}_n ng]
    }
    return [expr {$fingers * [dict get $bias i_d_a]}]
}

# The search's settings, from high gain to low as the corner figures need:
# those of the choices with both ends of the settings.
proc ::size::search_settings {targets} {
    set all_settings [dict get $targets settings_dbohm]
    return [lsort -real -decreasing [lsort -unique [concat [lindex $all_settings 0] \
        [dict get $targets choices search_settings_dbohm] [lindex $all_settings end]]]]
}

# Candidates of the specs at the search's settings and sweep, without
# their figures by setting, which only the chosen one keeps.
proc ::size::search {dir targets specs} {
    set settings [search_settings $targets]
    set frequencies [::tia::sweep_frequencies [dict get $targets choices search_points_per_decade]]
    set candidates {}
    foreach spec $specs {
        lappend candidates [dict remove [candidate $dir $targets $spec $settings $frequencies] per_corner]
    }
    return $candidates
}

# The best candidate of the choices and its figures over every setting at
# the full sweep. The search walks two passes. The first takes every L,
# inv1, load1 and R_LF / R_GF at the first stage-3 ratio and reference
# margin; the second gives the refine_count best of the first every other
# stage-3 ratio and reference margin. With jobs above one, each pass is
# shared among as many worker processes, with the same outcome.
proc ::size::run {dir targets {log ""} {jobs 1}} {
    set ::tia::photodiode_f [dict get $targets photodiode_f]
    set ::tia::load_f [dict get $targets load_f]
    set choices [dict get $targets choices]
    set specs [candidate_list $choices]
    set stage3_first [lindex [dict get $choices stage3_over_stage1] 0]
    set margin_first [lindex [dict get $choices rail reference_gm_margin] 0]

    # first pass
    set first {}
    set later {}
    foreach spec $specs {
        if {[dict get $spec stage3_over_stage1] == $stage3_first
                && [dict get $spec reference_gm_margin] == $margin_first} {
            lappend first $spec
        } else {
            lappend later $spec
        }
    }
    set candidates [search_specs $dir $targets $first $jobs]

    # second pass, on the leaders of the first
    set leaders {}
    foreach leader [lrange [ranked $candidates] 0 [expr {[dict get $choices refine_count] - 1}]] {
        lappend leaders [base_of $leader]
    }
    set second {}
    foreach spec $later {
        if {[base_of $spec] in $leaders} {
            lappend second $spec
        }
    }
    lappend candidates {*}[search_specs $dir $targets $second $jobs]

    if {$log ne ""} {
        foreach candidate $candidates {
            {*}$log [describe $candidate]
        }
    }
    set chosen [best $candidates]
    if {$chosen eq ""} {
        error "no candidate of the choices reaches both ends of the settings at every corner"
    }

    # the chosen sizes over every setting
    set spec [dict filter $chosen key l_um inv1_fingers load1_fingers stage3_over_stage1 inv3_fingers \
        load3_fingers r_lf_over_r_gf reference_gm_margin]
    set final [candidate $dir $targets $spec [dict get $targets settings_dbohm] [::tia::sweep_frequencies]]
    return [dict create chosen $final candidates $candidates constraints [constraints $candidates]]
}

# What the second pass keeps of a candidate: L, inv1, load1, R_LF / R_GF.
proc ::size::base_of {spec} {
    return [list [dict get $spec l_um] [dict get $spec inv1_fingers] [dict get $spec load1_fingers] \
        [dict get $spec r_lf_over_r_gf]]
}

proc ::size::search_specs {dir targets specs jobs} {
    if {$jobs > 1 && [llength $specs] > 1} {
        return [search_in_workers $dir $targets $specs $jobs]
    }
    return [search $dir $targets $specs]
}

# The specs dealt in turn to jobs workers, each a tclsh of size_worker.tcl
# that reads its share on stdin and writes one line a candidate; the
# candidates come back in the order of the specs.
proc ::size::search_in_workers {dir targets specs jobs} {
    variable worker_script
    set jobs [expr {min($jobs, [llength $specs])}]
    set shares [lrepeat $jobs {}]
    set indices [lrepeat $jobs {}]
    for {set i 0} {$i < [llength $specs]} {incr i} {
        set k [expr {$i % $jobs}]
        lset shares $k [concat [lindex $shares $k] [list [lindex $specs $i]]]
        lset indices $k [concat [lindex $indices $k] $i]
    }
    variable worker_lines
    variable worker_open
    array unset worker_lines
    set worker_open 0
    set channels {}
    for {set k 0} {$k < $jobs} {incr k} {
        set chan [open |[list [info nameofexecutable] $worker_script 2>@ stderr] r+]
        fconfigure $chan -translation lf -encoding utf-8
        puts $chan [list $dir $targets [lindex $shares $k]]
        chan close $chan write
        set worker_lines($k) {}
        incr worker_open
        fileevent $chan readable [list ::size::worker_readable $chan $k]
        lappend channels $chan
    }
    while {$worker_open > 0} {
        vwait ::size::worker_open
    }
    set failures {}
    foreach chan $channels k [lsort -integer [array names worker_lines]] {
        fconfigure $chan -blocking 1
        if {[catch {close $chan} message]} {
            lappend failures "worker $k: $message"
        }
    }
    if {[llength $failures]} {
        error "the search's workers failed: [join $failures {; }]"
    }

    set candidates [lrepeat [llength $specs] ""]
    for {set k 0} {$k < $jobs} {incr k} {
        set results $worker_lines($k)
        if {[llength $results] != [llength [lindex $indices $k]]} {
            error "worker $k returned [llength $results] candidates of [llength [lindex $indices $k]]"
        }
        foreach i [lindex $indices $k] candidate $results {
            if {![dict exists $candidate l_um]} {
                error "worker $k returned a garbled line for candidate $i"
            }
            lset candidates $i $candidate
        }
    }
    return $candidates
}

proc ::size::worker_readable {chan k} {
    variable worker_lines
    variable worker_open
    if {[gets $chan line] >= 0} {
        if {[catch {dict size $line}]} {
            set line [list garbled $line]
        }
        lappend worker_lines($k) $line
        return
    }
    if {[eof $chan]} {
        fileevent $chan readable {}
        incr worker_open -1
    }
}

proc ::size::describe {candidate} {
    set text [format "L %s um, inv1 %d, load1 %d, inv3 %d, load3 %d, R_LF/R_GF %s, reference %s" \
        [dict get $candidate l_um] [dict get $candidate inv1_fingers] [dict get $candidate load1_fingers] \
        [dict get $candidate inv3_fingers] [dict get $candidate load3_fingers] \
        [dict get $candidate r_lf_over_r_gf] [dict get $candidate reference_gm_margin]]
    if {[dict exists $candidate unreachable]} {
        return "$text: [dict get $candidate unreachable]"
    }
    set sizes [dict get $candidate sizes]
    lassign [dict get $candidate worst] row corner value judged room
    return [format "%s, R_G0 %d units, M_GF %d fingers: worst %s at %s, %.4g (judged %.4g), room %+.1f %%, %.2f mA" \
        $text [dict get $sizes rg0 units] [dict get $sizes mgf ng] $row $corner $value $judged \
        [expr {100.0 * $room}] [expr {1e3 * [dict get $candidate cost]}]]
}

# ---- outputs -------------------------------------------------------------------

proc ::size::sizes_text {sizes targets_path} {
    set lines [list \
        "# Sizes of the adaptive TIA, generated by `woosize size` from $targets_path" \
        "# (edit the targets and run `make size`, never this file). Units are um, w" \
        "# is a device's total width over its ng fingers, and R_G0 and R_L0 are" \
        "# chains of rppd units." \
        "set tia_sizes \{"]
    foreach name {inv1_n inv1_p load1_n load1_p inv2_n inv2_p inv3_n inv3_p load3_n load3_p mgf mlf} {
        set device [dict get $sizes $name]
        lappend lines [format "    %-7s \{w %s l %s ng %d\}" $name [number [dict get $device w]] \
            [number [dict get $device l]] [dict get $device ng]]
    }
    foreach name {rg0 rl0} {
        set chain [dict get $sizes $name]
        lappend lines [format "    %-7s \{w %s l %s b %s units %d\}" $name [number [dict get $chain w]] \
            [number [dict get $chain l]] [dict get $chain b] [dict get $chain units]]
    }
    foreach name $::size::rail_entries {
        set entry [dict get $sizes $name]
        set fields {}
        foreach {key value} $entry {
            lappend fields $key [expr {$key in {ng b m} ? $value : [number $value]}]
        }
        lappend lines [format "    %-11s \{%s\}" $name [join $fields]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# A dimension in um as a short exact token: 16.0, 0.25, 1.665.
proc ::size::number {value} {
    set text [format %.4f $value]
    set text [string trimright $text 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    return $text
}

proc ::size::predict_csv {chosen settings corners} {
    set lines [list "corner,process,vdd_v,temp_c,res,setting_dbohm,v_c_v,reached,tz_dbohm,bw_3db_ghz,peaking_db,w0_grad_per_s,q,noise_500m_parthz"]
    dict for {corner per_setting} [dict get $chosen per_corner] {
        set conditions [dict get $corners $corner]
        foreach setting $settings figures $per_setting {
            lappend lines [join [list $corner [dict get $conditions process] [dict get $conditions vdd_v] \
                [dict get $conditions temp_c] [dict get $conditions res] $setting \
                [format %.5f [dict get $figures v_c_v]] [dict get $figures reached] \
                [format %.4f [dict get $figures tz_dbohm]] [format %.4f [dict get $figures bw_3db_ghz]] \
                [format %.3f [dict get $figures peaking_db]] [format %.4f [dict get $figures w0_grad_per_s]] \
                [format %.4f [dict get $figures q]] [format %.3f [dict get $figures noise_500m_parthz]]] ,]
        }
    }
    return "[join $lines \n]\n"
}

# Every file is written beside its final name first, then all are moved,
# so a failure leaves any earlier output as it was.
proc ::size::write_outputs {out_dir files} {
    file mkdir $out_dir
    set staged {}
    dict for {name text} $files {
        set temporary [file join $out_dir .$name.new]
        set chan [open $temporary w]
        puts -nonewline $chan $text
        close $chan
        lappend staged $temporary [file join $out_dir $name]
    }
    foreach {temporary final} $staged {
        file rename -force $temporary $final
    }
}
