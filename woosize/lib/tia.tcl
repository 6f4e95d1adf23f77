# The TIA from the device tables: V_M of its self-biased inverters, every
# device's small-signal figures there, the letter's equations (1)-(3), and a
# four-node model of the loop from which woosize predict takes its figures.
# Every search is a bisection of fixed count on table lookups.

package require Tcl 8.6

namespace eval ::tia {
    variable halvings 40
    # self-bias points already found, by their arguments
    variable bias_cache
    array set bias_cache {}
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
    variable bias_cache
    set key [list $dir $corner $temp_c $vdd_v $l_um $inverter]
    if {![info exists bias_cache($key)]} {
        set bias_cache($key) [find_self_bias $dir $corner $temp_c $vdd_v $l_um $inverter]
    }
    return $bias_cache($key)
}

proc ::tia::find_self_bias {dir corner temp_c vdd_v l_um inverter} {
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

# ---- sizes -------------------------------------------------------------------

namespace eval ::tia {
    variable inverters {inv1 load1 inv2 inv3 load3}
    variable feedback_devices {mgf mlf}
    variable resistors {rg0 rl0}
    # the bench around the TIA: photodiode on IN, load on OUT
    variable photodiode_f 0.5e-12
    variable load_f 100e-15
    # settings are found as the benches find them: 12 halvings of V_C's range
    variable vc_margin_v 0.1
    variable vc_halvings 12
    # the V_C generator's own rail above VDD; 0 is the letter's circuit
    variable vc_rail_above_vdd_v 0.0
    # bulk of M_GF and M_LF: vss, or source for an isolated p-well tied to
    # the node at V_M (no body effect)
    variable feedback_bulk vss
    # white channel noise 4kT gamma g_m of each inverter device
    variable channel_noise_gamma 1.0
    variable sweep_hz {1e6 20e9 100}
    variable noise_hz 500e6
}

# The dict that a Tcl file of the design sets in variable name, run in a
# safe interpreter; what names the file in messages (sizes, targets).
proc ::tia::read_dict_file {path name what} {
    if {![file isfile $path]} {
        error "$path: missing $what file"
    }
    set chan [open $path r]
    set script [read $chan]
    close $chan
    set reader [interp create -safe]
    set failed [catch {$reader eval $script} message]
    if {!$failed && ![$reader eval [list info exists $name]]} {
        set failed 1
        set message "it sets no $name"
    }
    if {!$failed} {
        set value [$reader eval [list set $name]]
    }
    interp delete $reader
    if {$failed} {
        error "$path: garbled $what file: $message"
    }
    if {[catch {dict size $value}]} {
        error "$path: $name is not a dict"
    }
    return $value
}

# The dict tia_sizes of a sizes file, every entry checked.
proc ::tia::read_sizes {path} {
    set sizes [read_dict_file $path tia_sizes sizes]
    check_sizes $path $sizes
    return $sizes
}

# Every entry of a sizes dict present and well formed; where names the
# source in messages.
proc ::tia::check_sizes {where sizes} {
    variable inverters
    variable feedback_devices
    variable resistors
    foreach stem $inverters {
        foreach polarity {n p} {
            check_device $where $sizes ${stem}_$polarity {w l ng}
        }
    }
    foreach name $feedback_devices {
        check_device $where $sizes $name {w l ng}
    }
    foreach name $resistors {
        check_device $where $sizes $name {w l b units}
        if {![string is integer -strict [dict get $sizes $name units]] || [dict get $sizes $name units] < 1} {
            error "$where: $name units must be a whole number of at least 1"
        }
    }
}

proc ::tia::check_device {path sizes name keys} {
    if {![dict exists $sizes $name]} {
        error "$path: no entry $name"
    }
    set entry [dict get $sizes $name]
    if {[catch {dict size $entry}]} {
        error "$path: $name is not a dict"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$path: $name gives no $key"
        }
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value < 0 || ($key ne "b" && $value == 0)} {
            error "$path: $name $key is '$value', not a positive number"
        }
    }
    if {[dict exists $entry ng] && (![string is integer -strict [dict get $entry ng]])} {
        error "$path: $name ng is '[dict get $entry ng]', not a whole number"
    }
}

proc ::tia::finger_width_um {device} {
    return [expr {[dict get $device w] / [dict get $device ng]}]
}

# ---- operating point -----------------------------------------------------------

# Small-signal figures of one device from the gm/ID table: gm, gds in S and
# cgg, cgd, cdd in F, for its total width and finger count.
proc ::tia::device_figures {dir model corner temp_c device vgs_v vds_v vsb_v} {
    set width_um [dict get $device w]
    set table [::tables::query $dir mos $model $corner $temp_c [dict get $device l] \
        [finger_width_um $device] [dict create vgs_v $vgs_v vds_v $vds_v vsb_v $vsb_v]]
    set figures [dict create \
        gm [expr {$width_um * [dict get $table gm_per_w_s_per_um]}] \
        gds [expr {$width_um * [dict get $table gds_per_w_s_per_um]}]]
    foreach name {cgg cgd cdd} {
        dict set figures $name [expr {$width_um * [dict get $table ${name}_per_w_f_per_um] \
            + [dict get $table ${name}_per_device_f]}]
    }
    if {[dict get $device ng] % 2 == 1} {
        dict set figures cdd [expr {[dict get $figures cdd] + [dict get $table cdd_odd_extra_f]}]
    }
    return $figures
}

# V_M of the TIA on supply_v (VCORE) and the figures of each inverter
# (nmos and pmos summed). Every inverter must share one L and one finger
# width of each polarity, so that IN, N1, N2 and OUT settle at the V_M of
# one unit inverter.
proc ::tia::operating_point {dir sizes corner temp_c supply_v} {
    variable inverters
    set first [dict get $sizes inv1_n]
    set unit_p [dict get $sizes inv1_p]
    foreach stem $inverters {
        foreach polarity {n p} reference [list $first $unit_p] {
            set device [dict get $sizes ${stem}_$polarity]
            if {abs([dict get $device l] - [dict get $reference l]) > 1e-9
                || abs([finger_width_um $device] - [finger_width_um $reference]) > 1e-9} {
                error "${stem}_$polarity has L [dict get $device l] um and fingers of [finger_width_um $device] um, inv1_$polarity [dict get $reference l] um and [finger_width_um $reference] um: the model needs one L and finger width for every inverter of a polarity, so that every node sits at one V_M"
            }
        }
    }
    if {abs([dict get $first l] - [dict get $unit_p l]) > 1e-9} {
        error "inv1_n and inv1_p differ in L: the model needs one L for both"
    }
    set unit [dict create n_width_um [finger_width_um $first] p_width_um [finger_width_um $unit_p] \
        n_finger_width_um [finger_width_um $first] p_finger_width_um [finger_width_um $unit_p]]
    set bias [self_bias $dir $corner $temp_c $supply_v [dict get $first l] $unit]
    set v_m_v [dict get $bias v_m_v]
    set v_p_v [expr {$supply_v - $v_m_v}]

    set result [dict create v_m_v $v_m_v]
    foreach stem $inverters {
        set n [device_figures $dir sg13_lv_nmos $corner $temp_c [dict get $sizes ${stem}_n] $v_m_v $v_m_v 0]
        set p [device_figures $dir sg13_lv_pmos $corner $temp_c [dict get $sizes ${stem}_p] $v_p_v $v_p_v 0]
        set sum {}
        dict for {name value} $n {
            dict set sum $name [expr {$value + [dict get $p $name]}]
        }
        dict set result $stem $sum
    }
    return $result
}

# A feedback device (M_GF or M_LF) at V_C with its source and drain at V_M,
# in parallel with its rppd chain: conductance g in S, and the capacitance c
# in F of each of its two ends to AC ground. Below V_GS = 0 the device is
# off (R_0 alone) and the capacitances of V_GS = 0 are taken.
proc ::tia::feedback_figures {dir sizes corner res_corner temp_c name resistor v_m_v v_c_v} {
    variable feedback_bulk
    set device [dict get $sizes $name]
    set vsb_v [expr {$feedback_bulk eq "source" ? 0.0 : $v_m_v}]
    set chain [dict get $sizes $resistor]
    set r_0_ohm [expr {[dict get $chain units] * [::tables::rppd_ohm $dir $res_corner $temp_c \
        [dict get $chain w] [dict get $chain l] [dict get $chain b]]}]
    set vgs_v [expr {$v_c_v - $v_m_v}]
    set r_on_ohm [::triode::r_on_ohm $dir sg13_lv_nmos $corner $temp_c [dict get $device l] \
        [finger_width_um $device] [dict get $device w] $vgs_v $vsb_v]
    set g_s [expr {1.0 / $r_0_ohm}]
    if {$r_on_ohm ne ""} {
        set g_s [expr {$g_s + 1.0 / $r_on_ohm}]
    }
    # the gm/ID table starts at V_DS = 50 mV; that row stands for V_DS = 0
    lassign [::tables::axis_range $dir mos sg13_lv_nmos $corner $temp_c [dict get $device l] \
        [finger_width_um $device] vds_v] vds_low_v
    set figures [device_figures $dir sg13_lv_nmos $corner $temp_c $device [expr {max($vgs_v, 0.0)}] \
        $vds_low_v $vsb_v]
    return [dict create g $g_s r_on_ohm $r_on_ohm r_0_ohm $r_0_ohm c [dict get $figures cdd]]
}

# ---- the loop -------------------------------------------------------------------

# The four-node small-signal model: IN, N1, N2, OUT, each stage's gm, gds
# and capacitances (gate to drain between its nodes), the feedback pairs,
# the photodiode on IN and the load on OUT, with every noise source.
proc ::tia::loop_network {op gf lf temp_c} {
    variable photodiode_f
    variable load_f
    variable channel_noise_gamma
    set net [::network::create {IN N1 N2 OUT}]

    # amplifying stages
    foreach {stem input output} {inv1 IN N1  inv2 N1 N2  inv3 N2 OUT} {
        set stage [dict get $op $stem]
        ::network::transconductance net $output 0 $input 0 [dict get $stage gm]
        ::network::conductance net $output 0 [dict get $stage gds]
        ::network::capacitance net $input $output [dict get $stage cgd]
        ::network::capacitance net $input 0 [expr {[dict get $stage cgg] - [dict get $stage cgd]}]
        ::network::capacitance net $output 0 [expr {[dict get $stage cdd] - [dict get $stage cgd]}]
        ::network::noise_current net $stem $output 0 \
            [expr {$channel_noise_gamma * [::network::thermal_psd [dict get $stage gm] $temp_c]}]
    }

    # diode loads
    foreach {stem node} {load1 N1  load3 OUT} {
        set stage [dict get $op $stem]
        ::network::conductance net $node 0 [expr {[dict get $stage gm] + [dict get $stage gds]}]
        ::network::capacitance net $node 0 \
            [expr {[dict get $stage cgg] + [dict get $stage cdd] - 2.0 * [dict get $stage cgd]}]
        ::network::noise_current net $stem $node 0 \
            [expr {$channel_noise_gamma * [::network::thermal_psd [dict get $stage gm] $temp_c]}]
    }

    # feedback pairs
    foreach {name figures a b} [list r_gf $gf OUT IN r_lf $lf N2 N1] {
        ::network::conductance net $a $b [dict get $figures g]
        ::network::capacitance net $a 0 [dict get $figures c]
        ::network::capacitance net $b 0 [dict get $figures c]
        ::network::noise_current net $name $a $b [::network::thermal_psd [dict get $figures g] $temp_c]
    }

    # bench
    ::network::capacitance net IN 0 $photodiode_f
    ::network::capacitance net OUT 0 $load_f
    return $net
}

# ---- the letter's equations (1)-(3) --------------------------------------------

# "Constant-bandwidth adaptive transimpedance amplifier", section
# "Transimpedance amplifier", in the project's reading of its Fig. 1:
# g_m of the stage 1 inverter, g_m' of the stage 2 inverter, r_o = 1/g_m2
# of the stage 1 diode load, C_O and C_PD the node capacitances of OUT and
# IN. Returns a0 (equation (1) at s = 0), tz_ohm, w0_rad_per_s and q.
proc ::tia::letter_figures {g_m g_m_prime r_o_ohm r_lf_ohm r_gf_ohm c_o_f c_pd_f} {
    set a0 [expr {$g_m ** 2 * $r_o_ohm * ($g_m_prime * $r_lf_ohm - 1.0) / $g_m_prime}]
    set w0 [expr {sqrt($g_m ** 2 * $g_m_prime * $r_o_ohm * $r_lf_ohm / ($c_o_f * $c_pd_f * $r_gf_ohm))}]
    set q [expr {sqrt($c_o_f * $g_m ** 2 * $r_o_ohm * $r_lf_ohm / ($g_m_prime * $c_pd_f * $r_gf_ohm))}]
    return [dict create a0 $a0 tz_ohm $r_gf_ohm w0_rad_per_s $w0 q $q]
}

# Equation (2) at f_hz, as {re im} in Ohm.
proc ::tia::letter_transimpedance {g_m g_m_prime r_o_ohm r_lf_ohm r_gf_ohm c_o_f c_pd_f f_hz} {
    set w [expr {2.0 * $::network::pi * $f_hz}]
    set loop [expr {$g_m ** 2 * $g_m_prime * $r_o_ohm * $r_lf_ohm}]
    set den_re [expr {$loop - $w * $w * $c_o_f * $c_pd_f * $r_gf_ohm}]
    set den_im [expr {$w * $g_m_prime * $c_pd_f * $r_gf_ohm}]
    set num [expr {$r_gf_ohm * $loop}]
    set magnitude [expr {$den_re * $den_re + $den_im * $den_im}]
    return [list [expr {$num * $den_re / $magnitude}] [expr {-$num * $den_im / $magnitude}]]
}

# ---- prediction -------------------------------------------------------------------

# The model's sweep; per_decade other than "" thins or thickens it.
proc ::tia::sweep_frequencies {{per_decade ""}} {
    variable sweep_hz
    lassign $sweep_hz f_start f_stop default_per_decade
    if {$per_decade eq ""} {
        set per_decade $default_per_decade
    }
    set decades [expr {log10($f_stop / $f_start)}]
    set count [expr {int(round($decades * $per_decade))}]
    set frequencies {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$f_start * 10.0 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

# The loop at one V_C: the network and the feedback figures.
proc ::tia::loop_at {context v_c_v} {
    dict with context {
        set gf [feedback_figures $dir $sizes $corner $res_corner $temp_c mgf rg0 [dict get $op v_m_v] $v_c_v]
        set lf [feedback_figures $dir $sizes $corner $res_corner $temp_c mlf rl0 [dict get $op v_m_v] $v_c_v]
    }
    return [dict create net [loop_network [dict get $context op] $gf $lf [dict get $context temp_c]] gf $gf lf $lf]
}

# |Z_T| at 1 MHz in dBOhm at one V_C.
proc ::tia::tz_dbohm_at {context v_c_v} {
    set net [dict get [loop_at $context $v_c_v] net]
    lassign [::network::transimpedance $net 1e6 IN OUT] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

# The V_C of a target transimpedance, by the benches' search: 12 halvings
# of [0.1 V, VDD - 0.1 V] in steps of 1/4096 of the range. A target that
# the range does not reach stops at the bound, as in the benches. Returns
# a dict v_c_v, reached (0 at a bound).
proc ::tia::vc_search {context target_dbohm} {
    variable vc_margin_v
    variable vc_halvings
    variable vc_rail_above_vdd_v
    set vdd_v [expr {[dict get $context vdd_v] + $vc_rail_above_vdd_v}]
    set low_v $vc_margin_v
    set span_v [expr {$vdd_v - 2.0 * $vc_margin_v}]
    set steps [expr {1 << $vc_halvings}]
    set low_step 0
    set high_step $steps
    for {set i 0} {$i < $vc_halvings} {incr i} {
        set middle [expr {($low_step + $high_step) / 2}]
        set v_c_v [expr {$low_v + $middle * $span_v / $steps}]
        if {[tz_dbohm_at $context $v_c_v] > $target_dbohm} {
            set low_step $middle
        } else {
            set high_step $middle
        }
    }
    if {$low_step == 0} {
        return [dict create v_c_v $low_v reached 0]
    }
    if {$high_step == $steps} {
        return [dict create v_c_v [expr {$low_v + $span_v}] reached 0]
    }
    return [dict create v_c_v [expr {$low_v + (($low_step + $high_step) / 2) * $span_v / $steps}] reached 1]
}

# The V_C of a target, which must lie inside the range.
proc ::tia::vc_for_target {context target_dbohm} {
    variable vc_margin_v
    variable vc_rail_above_vdd_v
    set search [vc_search $context $target_dbohm]
    if {![dict get $search reached]} {
        set vdd_v [expr {[dict get $context vdd_v] + $vc_rail_above_vdd_v}]
        set low_v $vc_margin_v
        set high_v [expr {$vdd_v - $vc_margin_v}]
        error [format "setting %s dBOhm is out of the tuning range at %s, %s C, %s V: |Z_T| spans %.2f to %.2f dBOhm over V_C %.2f to %.2f V" \
            $target_dbohm [dict get $context corner] [dict get $context temp_c] $vdd_v \
            [tz_dbohm_at $context $low_v] [tz_dbohm_at $context $high_v] $low_v $high_v]
    }
    return [dict get $search v_c_v]
}

# Figures of a response as a dict: tz_dbohm, bw_3db_ghz, peaking_db,
# w0_grad_per_s, q.
proc ::tia::response_figures {rows what} {
    ::response::check $rows $what
    lassign [::response::w0_q $rows $what] w0 q
    return [dict create \
        tz_dbohm [expr {20.0 * log10([::response::low_frequency_magnitude $rows])}] \
        bw_3db_ghz [expr {[::response::bw_3db_hz $rows $what] / 1e9}] \
        peaking_db [::response::peaking_db $rows] \
        w0_grad_per_s [expr {$w0 / 1e9}] \
        q $q]
}

# The operating point and the conditions of one corner, for loop_at. The
# inverters run from core_v (VCORE), VDD where it is not given; V_C's range
# stays that of VDD.
proc ::tia::context {dir sizes corner res_corner temp_c vdd_v {core_v ""}} {
    if {$core_v eq ""} {
        set core_v $vdd_v
    }
    set op [operating_point $dir $sizes $corner $temp_c $core_v]
    return [dict create dir $dir sizes $sizes corner $corner res_corner $res_corner \
        temp_c $temp_c vdd_v $vdd_v core_v $core_v op $op]
}

# Figures of the four-node model at one V_C, noise included, over the
# given frequencies (default: the full sweep).
proc ::tia::model_at {context v_c_v {frequencies ""}} {
    variable noise_hz
    if {$frequencies eq ""} {
        set frequencies [sweep_frequencies]
    }
    set loop [loop_at $context $v_c_v]
    set net [dict get $loop net]
    set what "the model at [dict get $context corner], [dict get $context temp_c] C, [dict get $context vdd_v] V, V_C $v_c_v V"
    set model [response_figures [::network::response $net $frequencies IN OUT] $what]
    set noise [::network::input_noise $net $noise_hz IN OUT]
    dict set model noise_500m_parthz [expr {[dict get $noise total] * 1e12}]
    return [dict create model $model loop $loop noise_sources [dict get $noise sources]]
}

# The prediction at a corner: V_M, V_C, and the figures of the letter's
# equations and of the four-node model. Give target_dbohm or v_c_v. The
# inverters run from core_v, VDD where it is not given.
proc ::tia::predict {dir sizes corner res_corner temp_c vdd_v target_dbohm {v_c_v ""} {core_v ""}} {
    set context [context $dir $sizes $corner $res_corner $temp_c $vdd_v $core_v]
    set op [dict get $context op]
    if {$v_c_v eq ""} {
        set v_c_v [vc_for_target $context $target_dbohm]
    }
    set at [model_at $context $v_c_v]
    set model [dict get $at model]
    set loop [dict get $at loop]
    set net [dict get $loop net]

    # letter, equations (1)-(3). Stage 3 is the pair of inv1 and inv2 at
    # its own scale, so its output pole C_O / g_m3' reads as C_O scaled by
    # g_m' / g_m3' over the letter's g_m'.
    set c [dict get $net c]
    set c_o_f [expr {[lindex $c 3 3] * [dict get $op inv2 gm] / [dict get $op load3 gm]}]
    set letter_terms [list [dict get $op inv1 gm] [dict get $op inv2 gm] \
        [expr {1.0 / [dict get $op load1 gm]}] [expr {1.0 / [dict get $loop lf g]}] \
        [expr {1.0 / [dict get $loop gf g]}] $c_o_f [lindex $c 0 0]]
    set equations [letter_figures {*}$letter_terms]
    set rows {}
    foreach f [sweep_frequencies] {
        lappend rows $f {*}[letter_transimpedance {*}$letter_terms $f]
    }
    set letter [response_figures $rows "equation (2)"]
    dict set letter w0_grad_per_s [expr {[dict get $equations w0_rad_per_s] / 1e9}]
    dict set letter q [dict get $equations q]
    dict set letter tz_dbohm [expr {20.0 * log10([dict get $equations tz_ohm])}]
    dict set letter a0 [dict get $equations a0]

    return [dict create v_m_v [dict get $op v_m_v] v_c_v $v_c_v model $model letter $letter \
        noise_sources [dict get $at noise_sources] \
        r_gf_ohm [expr {1.0 / [dict get $loop gf g]}] r_lf_ohm [expr {1.0 / [dict get $loop lf g]}]]
}
