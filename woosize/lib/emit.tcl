# The plain SPICE netlist of the cell tia and its core rail from a sizes dict.

package require Tcl 8.6

namespace eval ::emit {
    # device, model, drain gate source bulk, in the order xschem writes them
    variable transistors {
        inv1_p  sg13_lv_pmos {N1 IN VCORE VCORE}
        inv1_n  sg13_lv_nmos {N1 IN VSS VSS}
        load1_p sg13_lv_pmos {N1 N1 VCORE VCORE}
        load1_n sg13_lv_nmos {N1 N1 VSS VSS}
        inv2_p  sg13_lv_pmos {N2 N1 VCORE VCORE}
        inv2_n  sg13_lv_nmos {N2 N1 VSS VSS}
        inv3_p  sg13_lv_pmos {OUT N2 VCORE VCORE}
        inv3_n  sg13_lv_nmos {OUT N2 VSS VSS}
        load3_p sg13_lv_pmos {OUT OUT VCORE VCORE}
        load3_n sg13_lv_nmos {OUT OUT VSS VSS}
    }
    # the core rail: instance name, sizes entry, model and drain gate
    # source bulk. The mirror's entry sizes both of its devices and the
    # driver's load.
    variable rail_transistors {
        M_rep_n  rail_rep_n  sg13_lv_nmos {vm vm VSS VSS}
        M_rep_p  rail_rep_p  sg13_lv_pmos {vm vm VCORE VCORE}
        M_sense  rail_sense  sg13_lv_nmos {a vm VSS VSS}
        M_b1     rail_b1     sg13_lv_nmos {NB NB VSS VSS}
        M_b2     rail_b2     sg13_lv_nmos {pb NB NREF VSS}
        M_p1     rail_mirror sg13_lv_pmos {NB pb VDD VDD}
        M_p2     rail_mirror sg13_lv_pmos {pb pb VDD VDD}
        M_ref    rail_ref    sg13_lv_pmos {a pb VDD VDD}
        M_drv    rail_drv    sg13_lv_nmos {g a VSS VSS}
        M_load   rail_mirror sg13_lv_pmos {g pb VDD VDD}
        M_pass   rail_pass   sg13_lv_pmos {VCORE g VDD VDD}
        M_su1    rail_su1    sg13_lv_nmos {pb su VSS VSS}
        M_su2    rail_su2    sg13_lv_nmos {su NB VSS VSS}
        M_su3    rail_su3    sg13_lv_pmos {su VSS VDD VDD}
    }
    # resistors and capacitors of the rail: name, entry, model, nets
    variable rail_resistors {
        R_ref rail_rref rppd  {NREF VSS VSS}
        R_z   rail_rz   rppd  {z g VSS}
    }
    variable rail_capacitors {
        C_c   rail_cc   {a z}
        C_dec rail_cdec {VCORE VSS}
    }
    # feedback device and its rppd chain, from the first net to the second
    variable feedback_pairs {
        mgf M_GF rg0 R_G0 OUT IN
        mlf M_LF rl0 R_L0 N2 N1
    }
    variable tolerance 1e-9
}

# A size as its shortest decimal. Rounding to 12 digits first drops the
# float noise of a computed size (16.000000000000004 prints as 16.0), so
# the text reads back as exactly the number printed.
proc ::emit::number {value} {
    return [expr {double([format %.12g $value])}]
}

proc ::emit::mos_line {name model nets device} {
    return [format "X%s %s %s w=%su l=%su ng=%d m=1" $name [join $nets] $model \
        [number [dict get $device w]] [number [dict get $device l]] [dict get $device ng]]
}

# Every entry present and well formed, as ::tia::read_sizes checks a file,
# and whole bends in the rppd chains.
proc ::emit::check_entries {sizes} {
    if {[catch {dict size $sizes}]} {
        error "tia_sizes: not a dict"
    }
    ::tia::check_sizes tia_sizes $sizes
    foreach name $::tia::resistors {
        if {![string is integer -strict [dict get $sizes $name b]]} {
            error "tia_sizes: $name b is '[dict get $sizes $name b]', not a whole number of bends"
        }
    }
}

# W3 = W1 + W2 of the letter: inv2 carries the fingers and the width of
# inv1 and load1 together, in each polarity. Stage 3 is the pair of inv1
# and inv2 at its own scale, so load3 stands to inv3 as inv2 to inv1.
proc ::emit::check_w3 {sizes} {
    variable tolerance
    foreach polarity {n p} {
        foreach stem {inv1 load1 inv2 inv3 load3} {
            set $stem [dict get $sizes ${stem}_$polarity]
        }
        set ng_sum [expr {[dict get $inv1 ng] + [dict get $load1 ng]}]
        if {[dict get $inv2 ng] != $ng_sum} {
            error "tia_sizes: inv2_$polarity has ng [dict get $inv2 ng], but W3 = W1 + W2 needs the $ng_sum fingers of inv1_$polarity and load1_$polarity together"
        }
        set width_sum_um [expr {[dict get $inv1 w] + [dict get $load1 w]}]
        if {abs([dict get $inv2 w] - $width_sum_um) > $tolerance * $width_sum_um} {
            error "tia_sizes: inv2_$polarity has w [dict get $inv2 w] um, but W3 = W1 + W2 needs the [number $width_sum_um] um of inv1_$polarity and load1_$polarity together"
        }
        if {[dict get $load3 ng] * [dict get $inv1 ng] != [dict get $inv3 ng] * [dict get $inv2 ng]} {
            error "tia_sizes: load3_$polarity has ng [dict get $load3 ng], but stage 3 as the pair of inv1 and inv2 scaled to inv3's [dict get $inv3 ng] fingers needs load3 / inv3 = [dict get $inv2 ng] / [dict get $inv1 ng]"
        }
        set width_um [expr {[dict get $inv3 w] * [dict get $inv2 w] / [dict get $inv1 w]}]
        if {abs([dict get $load3 w] - $width_um) > $tolerance * $width_um} {
            error "tia_sizes: load3_$polarity has w [dict get $load3 w] um, but stage 3 as the pair of inv1 and inv2 scaled to inv3's [dict get $inv3 w] um needs [number $width_um] um"
        }
    }
}

# The netlist text of the cell, with a chain of rppd units in series for
# each of R_G0 and R_L0 (internal nodes N_R_G0_k and N_R_L0_k).
proc ::emit::netlist {sizes} {
    variable transistors
    variable feedback_pairs
    check_entries $sizes
    check_w3 $sizes

    ::rail::check_sizes tia_sizes $sizes
    set lines [list "* tia: written by `woosize size`" \
        ".subckt tia IN OUT VC VCORE VDD VSS"]

    # inverters and diode loads
    foreach {key model nets} $transistors {
        lappend lines [mos_line M_$key $model $nets [dict get $sizes $key]]
    }

    # feedback pairs
    foreach {key name chain_key chain_name first last} $feedback_pairs {
        lappend lines [mos_line $name sg13_lv_nmos [list $first VC $last VSS] [dict get $sizes $key]]
        set chain [dict get $sizes $chain_key]
        set units [dict get $chain units]
        set from $first
        for {set k 1} {$k <= $units} {incr k} {
            set to [expr {$k == $units ? $last : "N_${chain_name}_$k"}]
            lappend lines [format "X%s_%d %s %s VSS rppd w=%se-6 l=%se-6 m=1 b=%d" \
                $chain_name $k $from $to [number [dict get $chain w]] \
                [number [dict get $chain l]] [dict get $chain b]]
            set from $to
        }
    }

    lappend lines "Xrail VDD VCORE VSS NREF NB core_rail" .ends ""
    return "[join [concat $lines [rail_lines $sizes]] \n]\n"
}

# The subcircuit core_rail.
proc ::emit::rail_lines {sizes} {
    variable rail_transistors
    variable rail_resistors
    variable rail_capacitors
    set lines [list ".subckt core_rail VDD VCORE VSS NREF NB"]
    foreach {name key model nets} $rail_transistors {
        lappend lines [mos_line $name $model $nets [dict get $sizes $key]]
    }
    foreach {name key model nets} $rail_resistors {
        set device [dict get $sizes $key]
        lappend lines [format "X%s %s %s w=%se-6 l=%se-6 m=1 b=%d" $name [join $nets] $model \
            [number [dict get $device w]] [number [dict get $device l]] [dict get $device b]]
    }
    foreach {name key nets} $rail_capacitors {
        set device [dict get $sizes $key]
        lappend lines [format "X%s %s cap_cmim w=%se-6 l=%se-6 m=%d" $name [join $nets] \
            [number [dict get $device w]] [number [dict get $device l]] [dict get $device m]]
    }
    lappend lines .ends
    return $lines
}

# Writes the netlist to path through a temporary file in the same folder,
# so that a failure leaves any earlier netlist in place.
proc ::emit::write_netlist {sizes path} {
    set text [netlist $sizes]
    set dir [file dirname $path]
    file mkdir $dir
    set temporary [file join $dir .[file tail $path].[pid].tmp]
    if {[catch {
        set chan [open $temporary w]
        puts -nonewline $chan $text
        close $chan
        file rename -force $temporary $path
    } message options]} {
        catch {close $chan}
        file delete -force $temporary
        return -options $options $message
    }
    return $path
}
