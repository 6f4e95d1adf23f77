# woosize: gm/ID and equation-based sizing of inverter-based shunt-feedback TIAs.

package require Tcl 8.6

set woosize_root [file dirname [file dirname [file normalize [info script]]]]
foreach library {spice tables characterise triode response network tia rail size emit} {
    source [file join $woosize_root woosize lib $library.tcl]
}

namespace eval ::woosize {
    variable usage {usage:
  woosize characterise [--grid FILE] [--out DIR] [-j N] [--kit KIT]
  woosize table --device D --corner C --temp T --l L --fw W --vgs V --vsb V
                [--vds V] [--kind mos|triode] [--dir DIR]
  woosize table --kind rppd --corner RES --temp T --w W --l L [--b 0] [--dir DIR]
  woosize triode --device D --corner C --temp T --l L --fw W --vsb V [--dir DIR]
  woosize predict --corner C --vdd V --temp T (--setting DBOHM | --vc V)
                [--res typ|bcs|wcs] [--sizes FILE] [--dir DIR] [--kit KIT]
  woosize size [--targets FILE] [--out DIR] [--dir DIR] [--kit KIT] [-j N]}
}

# Options as a dict. Each takes a value and must be one of `known`.
proc ::woosize::options {arguments known} {
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] has no value"
    }
    set result {}
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "unknown option '$name' (known: [join $known {, }])"
        }
        dict set result $name $value
    }
    return $result
}

# The model reads tables of one kit only.
proc ::woosize::require_kit {kit} {
    if {$kit ne $::tables::kit} {
        error "kit '$kit' has no tables here (woosize knows $::tables::kit)"
    }
}

proc ::woosize::option_or {given name default} {
    if {[dict exists $given $name]} {
        return [dict get $given $name]
    }
    return $default
}

proc ::woosize::characterise {arguments} {
    global woosize_root
    set given [options $arguments {--grid --out -j --kit}]
    set grid [option_or $given --grid [file join $woosize_root char grid.tcl]]
    set out [option_or $given --out [file join $woosize_root build tables]]
    set workers [option_or $given -j [::characterise::core_count]]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "-j takes a whole number of at least 1, got '$workers'"
    }
    set kit [option_or $given --kit ""]
    set started [clock milliseconds]
    set count [::characterise::build $grid $out $workers $kit]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "woosize characterise: %d tables in %s, %.1f s with %d workers" \
        $count $out $seconds $workers]
}

# R of one rppd unit, from the rppd table of a res corner and temperature
proc ::woosize::rppd_table {arguments} {
    global woosize_root
    set given [options $arguments {--kind --corner --temp --w --l --b --dir}]
    foreach name {--corner --temp --w --l} {
        if {![dict exists $given $name]} {
            error "table --kind rppd needs $name"
        }
    }
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set r_ohm [::tables::rppd_ohm $dir [dict get $given --corner] [dict get $given --temp] \
        [dict get $given --w] [dict get $given --l] [option_or $given --b 0]]
    puts [format "r_ohm = %.6g" $r_ohm]
}

proc ::woosize::table {arguments} {
    global woosize_root
    if {[llength $arguments] % 2 == 0 && [dict exists $arguments --kind]
            && [dict get $arguments --kind] eq "rppd"} {
        return [rppd_table $arguments]
    }
    set given [options $arguments {--device --corner --temp --l --fw --vgs --vds --vsb --kind --dir}]
    foreach name {--device --corner --temp --l --fw --vgs --vsb} {
        if {![dict exists $given $name]} {
            error "table needs $name"
        }
    }
    set kind [option_or $given --kind mos]
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set point [dict create vgs_v [dict get $given --vgs] vsb_v [dict get $given --vsb]]
    if {$kind eq "mos"} {
        if {![dict exists $given --vds]} {
            error "table --kind mos needs --vds"
        }
        dict set point vds_v [dict get $given --vds]
    } elseif {[dict exists $given --vds]} {
        error "the $kind table has no V_DS axis, so --vds does not belong"
    }
    dict for {name value} $point {
        if {![string is double -strict $value]} {
            error "$name must be a number, got '$value'"
        }
    }
    foreach name {--temp --l --fw} {
        if {![string is double -strict [dict get $given $name]]} {
            error "$name must be a number, got '[dict get $given $name]'"
        }
    }
    set figures [::tables::query $dir $kind [dict get $given --device] \
        [dict get $given --corner] [dict get $given --temp] [dict get $given --l] \
        [dict get $given --fw] $point]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# The triode relation fitted to one triode table at one V_SB.
proc ::woosize::triode {arguments} {
    global woosize_root
    set given [options $arguments {--device --corner --temp --l --fw --vsb --dir}]
    foreach name {--device --corner --temp --l --fw --vsb} {
        if {![dict exists $given $name]} {
            error "triode needs $name"
        }
    }
    foreach name {--temp --l --fw --vsb} {
        if {![string is double -strict [dict get $given $name]]} {
            error "$name must be a number, got '[dict get $given $name]'"
        }
    }
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set fit [::triode::fit $dir [dict get $given --device] [dict get $given --corner] \
        [dict get $given --temp] [dict get $given --l] [dict get $given --fw] [dict get $given --vsb]]
    dict for {name value} $fit {
        puts [format "%s = %.6g" $name $value]
    }
}

# Z_T, w0, Q, bandwidth, peaking and noise of the sized TIA at one corner,
# from the letter's equations and from the four-node model.
proc ::woosize::predict {arguments} {
    global woosize_root
    set given [options $arguments {--corner --vdd --temp --setting --vc --res --sizes --dir --kit}]
    foreach name {--corner --vdd --temp} {
        if {![dict exists $given $name]} {
            error "predict needs $name"
        }
    }
    if {[dict exists $given --setting] == [dict exists $given --vc]} {
        error "predict needs one of --setting (dBOhm) and --vc (V)"
    }
    foreach name {--vdd --temp --setting --vc} {
        if {[dict exists $given $name] && ![string is double -strict [dict get $given $name]]} {
            error "$name must be a number, got '[dict get $given $name]'"
        }
    }
    require_kit [option_or $given --kit $::tables::kit]
    set res_corner [option_or $given --res typ]
    set sizes_path [option_or $given --sizes [file join $woosize_root design tia.sizes.tcl]]
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set sizes [::tia::read_sizes $sizes_path]
    set corner [dict get $given --corner]
    set vdd_v [dict get $given --vdd]
    set temp_c [dict get $given --temp]
    set target [option_or $given --setting ""]
    set rail [::rail::operating_point $dir $sizes $corner $res_corner $temp_c $vdd_v]
    set prediction [::tia::predict $dir $sizes $corner $res_corner $temp_c $vdd_v $target \
        [option_or $given --vc ""] [dict get $rail core_v]]

    if {$target ne ""} {
        set what "setting $target dBOhm"
    } else {
        set what "V_C [dict get $given --vc] V"
    }
    puts "woosize predict: corner $corner, res $res_corner, VDD $vdd_v V, $temp_c C, $what"
    puts [format "vcore_v = %.6g" [dict get $rail core_v]]
    puts "rail = [expr {[dict get $rail regulated] ? "regulated" : "saturated"}]"
    puts [format "i_ref_ua = %.6g" [expr {1e6 * [dict get $rail i_ref_a]}]]
    puts [format "unit_gm_us = %.6g" [expr {1e6 * [dict get $rail unit_gm_s]}]]
    puts [format "v_m_v = %.6g" [dict get $prediction v_m_v]]
    puts [format "v_c_v = %.6g" [dict get $prediction v_c_v]]
    puts [format "%-20s%-12s%s" figure letter model]
    foreach name {tz_dbohm bw_3db_ghz peaking_db w0_grad_per_s q noise_500m_parthz} {
        set row {}
        foreach column {letter model} {
            if {[dict exists $prediction $column $name]} {
                lappend row [format %.6g [dict get $prediction $column $name]]
            } else {
                lappend row -
            }
        }
        puts [format "%-20s%-12s%s" $name {*}$row]
    }
}

# Sizes for every corner at once from a targets file: the sizes file, a
# plain netlist and the model's figures of every setting at every corner.
proc ::woosize::size {arguments} {
    global woosize_root
    set given [options $arguments {--targets --out --dir --kit -j}]
    require_kit [option_or $given --kit $::tables::kit]
    set jobs [option_or $given -j [::characterise::core_count]]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-j takes a whole number of at least 1, got '$jobs'"
    }
    set targets_path [option_or $given --targets design/tia.targets.tcl]
    set out [option_or $given --out [file join build size]]
    set dir [option_or $given --dir [file join $woosize_root build tables]]
    set targets [::size::read_targets $targets_path]

    set outcome [::size::run $dir $targets [list ::woosize::say] $jobs]
    set chosen [dict get $outcome chosen]
    if {[dict exists $chosen unreachable]} {
        error "the chosen sizes fail over every setting: [dict get $chosen unreachable]"
    }
    set sizes [dict get $chosen sizes]
    set kept [dict get $outcome constraints]
    puts "constraints: [expr {[llength $kept] ? [join $kept {, }] : {none}}]"
    puts [format "chosen: %s; worst shortfall of the other rows %.1f %%" [::size::describe $chosen] \
        [expr {100.0 * [::size::shortfall $chosen $kept]}]]
    report_rail $chosen
    report_rows $targets $chosen

    ::size::write_outputs $out [dict create \
        tia.sizes.tcl [::size::sizes_text $sizes $targets_path] \
        tia.spice [::emit::netlist $sizes] \
        predict.csv [::size::predict_csv $chosen [dict get $targets settings_dbohm] [dict get $targets corners]]]
    puts "woosize size: wrote tia.sizes.tcl, tia.spice and predict.csv in $out"
}

proc ::woosize::say {line} {
    puts "candidate: $line"
}

# The rail's sizing and its VCORE at every corner.
proc ::woosize::report_rail {chosen} {
    set rail [dict get $chosen rail]
    set reference [dict get $rail reference]
    puts [format "rail: reference %s l %s um (%.1f Ohm), %.2f uA for a unit gm of %.1f uS at the slow-cold corner" \
        $::rail::reference_resistor [dict get $reference l_um] [dict get $reference r_ohm] \
        [expr {1e6 * [dict get $reference i_ref_a]}] [expr {1e6 * [dict get $reference target_gm_s]}]]
    puts [format "rail: pass device %d fingers, drop %.2f mV at the slow-cold corner" \
        [dict get $rail pass_fingers] [dict get $rail drop_mv]]
    puts [format "%-14s%-10s%-10s%-12s%s" corner vcore_v i_ref_ua unit_gm_us rail]
    dict for {corner point} [dict get $rail cores] {
        puts [format "%-14s%-10.4f%-10.2f%-12.1f%s" $corner [dict get $point core_v] \
            [expr {1e6 * [dict get $point i_ref_a]}] [expr {1e6 * [dict get $point unit_gm_s]}] \
            [expr {[dict get $point regulated] ? "regulated" : "saturated"}]]
    }
}

# Each row at each corner as the model reads it, with the allowance, and a
# line for every row that the chosen sizes miss.
proc ::woosize::report_rows {targets chosen} {
    set corners [dict keys [dict get $targets corners]]
    puts [format "%-18s%s" row [join [lmap corner $corners {format %-13s $corner}] ""]]
    set by_row {}
    foreach entry [dict get $chosen entries] {
        dict lappend by_row [lindex $entry 0] $entry
    }
    dict for {row entries} $by_row {
        puts [format "%-18s%s" $row [join [lmap entry $entries {format %-13.4g [lindex $entry 2]}] ""]]
    }
    foreach entry [dict get $chosen entries] {
        lassign $entry row corner value judged room
        if {$room < 0} {
            puts [format "missed: %s at %s, %.4g predicted, %.4g with the allowance, limit %s" \
                $row $corner $value $judged [dict get $targets rows $row]]
        }
    }
}

proc ::woosize::main {argv} {
    variable usage
    set command [lindex $argv 0]
    if {$command ni {characterise table triode predict size}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command [lrange $argv 1 end]} message]} {
        puts stderr "woosize $command: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::woosize::main $::argv]
}
