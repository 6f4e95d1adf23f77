# A small linear network of conductances, capacitances, voltage-controlled
# current sources and white noise currents, solved by nodal analysis at
# each frequency. woosize builds the TIA's small-signal model in it; ground
# is the node 0 and takes no row.

package require Tcl 8.6

namespace eval ::network {
    variable pi 3.14159265358979323846
    variable boltzmann_j_per_k 1.380649e-23
}

# An empty network on the named nodes.
proc ::network::create {nodes} {
    if {[llength $nodes] == 0 || [llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "network: the nodes '$nodes' are empty or repeat"
    }
    if {"0" in $nodes} {
        error "network: 0 is ground and is not listed as a node"
    }
    set size [llength $nodes]
    set zeros [lrepeat $size [lrepeat $size 0.0]]
    return [dict create nodes $nodes g $zeros c $zeros noise {}]
}

proc ::network::index {net node} {
    if {$node eq "0"} {
        return -1
    }
    set i [lsearch -exact [dict get $net nodes] $node]
    if {$i < 0} {
        error "network: no node '$node' (nodes: [dict get $net nodes])"
    }
    return $i
}

proc ::network::check_value {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "network: $what '$value' is not a finite number"
    }
}

# Adds value at row i, column j of matrix key; ground rows and columns drop.
proc ::network::add {netName key i j value} {
    upvar 1 $netName net
    if {$i < 0 || $j < 0} {
        return
    }
    set matrix [dict get $net $key]
    lset matrix $i $j [expr {[lindex $matrix $i $j] + $value}]
    dict set net $key $matrix
}

# A two-terminal element of admittance value between a and b.
proc ::network::two_terminal {netName key a b value} {
    upvar 1 $netName net
    set i [index $net $a]
    set j [index $net $b]
    add net $key $i $i $value
    add net $key $j $j $value
    add net $key $i $j [expr {-$value}]
    add net $key $j $i [expr {-$value}]
}

proc ::network::conductance {netName a b g_s} {
    upvar 1 $netName net
    check_value $g_s "conductance"
    two_terminal net g $a $b $g_s
}

proc ::network::capacitance {netName a b c_f} {
    upvar 1 $netName net
    check_value $c_f "capacitance"
    two_terminal net c $a $b $c_f
}

# A current gm (v(control_plus) - v(control_minus)) flowing from out_plus
# through the source to out_minus.
proc ::network::transconductance {netName out_plus out_minus control_plus control_minus gm_s} {
    upvar 1 $netName net
    check_value $gm_s "transconductance"
    set op [index $net $out_plus]
    set om [index $net $out_minus]
    set cp [index $net $control_plus]
    set cm [index $net $control_minus]
    add net g $op $cp $gm_s
    add net g $op $cm [expr {-$gm_s}]
    add net g $om $cp [expr {-$gm_s}]
    add net g $om $cm $gm_s
}

# A white noise current of density psd (A^2/Hz) between a and b; name
# labels it in the breakdown of noise_psd.
proc ::network::noise_current {netName name a b psd_a2_per_hz} {
    upvar 1 $netName net
    check_value $psd_a2_per_hz "noise density"
    if {$psd_a2_per_hz < 0} {
        error "network: noise density of $name is negative ($psd_a2_per_hz A^2/Hz)"
    }
    index $net $a
    index $net $b
    dict lappend net noise [list $name $a $b $psd_a2_per_hz]
}

# Thermal noise density 4kT/R of a conductance g_s at temp_c.
proc ::network::thermal_psd {g_s temp_c} {
    variable boltzmann_j_per_k
    return [expr {4.0 * $boltzmann_j_per_k * ($temp_c + 273.15) * $g_s}]
}

# Solves (G + j w C) x = b for every column of b by Gaussian elimination
# with partial pivoting. Complex numbers are {re im}; b is a list of columns.
proc ::network::solve {net f_hz columns} {
    variable pi
    set w [expr {2.0 * $pi * $f_hz}]
    set size [llength [dict get $net nodes]]
    set a {}
    foreach g_row [dict get $net g] c_row [dict get $net c] {
        set row {}
        foreach g $g_row c $c_row {
            lappend row [list $g [expr {$w * $c}]]
        }
        lappend a $row
    }
    set rhs $columns

    for {set k 0} {$k < $size} {incr k} {
        # pivot
        set pivot $k
        set largest -1.0
        for {set i $k} {$i < $size} {incr i} {
            lassign [lindex $a $i $k] re im
            if {hypot($re, $im) > $largest} {
                set largest [expr {hypot($re, $im)}]
                set pivot $i
            }
        }
        if {$largest == 0.0} {
            error "network: singular at $f_hz Hz (a node with no path to ground)"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
            set swapped {}
            foreach column $rhs {
                set value [lindex $column $k]
                lset column $k [lindex $column $pivot]
                lset column $pivot $value
                lappend swapped $column
            }
            set rhs $swapped
        }

        # eliminate below
        lassign [lindex $a $k $k] pr pi_
        set magnitude [expr {$pr * $pr + $pi_ * $pi_}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            lassign [lindex $a $i $k] ar ai
            set fr [expr {($ar * $pr + $ai * $pi_) / $magnitude}]
            set fi [expr {($ai * $pr - $ar * $pi_) / $magnitude}]
            for {set j $k} {$j < $size} {incr j} {
                lassign [lindex $a $k $j] kr ki
                lassign [lindex $a $i $j] xr xi
                lset a $i $j [list [expr {$xr - ($fr * $kr - $fi * $ki)}] [expr {$xi - ($fr * $ki + $fi * $kr)}]]
            }
            set updated {}
            foreach column $rhs {
                lassign [lindex $column $k] kr ki
                lassign [lindex $column $i] xr xi
                lset column $i [list [expr {$xr - ($fr * $kr - $fi * $ki)}] [expr {$xi - ($fr * $ki + $fi * $kr)}]]
                lappend updated $column
            }
            set rhs $updated
        }
    }

    # back substitution
    set solutions {}
    foreach column $rhs {
        set x [lrepeat $size {0.0 0.0}]
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            lassign [lindex $column $i] sr si
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                lassign [lindex $a $i $j] ar ai
                lassign [lindex $x $j] xr xi
                set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
                set si [expr {$si - ($ar * $xi + $ai * $xr)}]
            }
            lassign [lindex $a $i $i] ar ai
            set magnitude [expr {$ar * $ar + $ai * $ai}]
            lset x $i [list [expr {($sr * $ar + $si * $ai) / $magnitude}] [expr {($si * $ar - $sr * $ai) / $magnitude}]]
        }
        lappend solutions $x
    }
    return $solutions
}

# The column of a unit current into node (out of ground).
proc ::network::injection {net node} {
    set size [llength [dict get $net nodes]]
    set column [lrepeat $size {0.0 0.0}]
    set i [index $net $node]
    if {$i >= 0} {
        lset column $i {1.0 0.0}
    }
    return $column
}

# v(out_node) / i for a current i into in_node, as {re im} in Ohm.
proc ::network::transimpedance {net f_hz in_node out_node} {
    set solution [lindex [solve $net $f_hz [list [injection $net $in_node]]] 0]
    return [lindex $solution [index $net $out_node]]
}

# The response {f re im ...} of transimpedance over the frequencies.
proc ::network::response {net frequencies_hz in_node out_node} {
    set rows {}
    foreach f $frequencies_hz {
        lappend rows $f {*}[transimpedance $net $f $in_node $out_node]
    }
    return $rows
}

# Output noise at out_node in V^2/Hz, as a dict: total, and each source by
# its name. A source between a and b sees v(out) / i of a current into a
# and out of b.
proc ::network::noise_psd {net f_hz out_node} {
    set nodes [dict get $net nodes]
    set solutions [solve $net $f_hz [lmap node $nodes {injection $net $node}]]
    set out [index $net $out_node]
    set breakdown [dict create]
    set total 0.0
    foreach source [dict get $net noise] {
        lassign $source name a b psd
        set zr 0.0
        set zi 0.0
        set i [index $net $a]
        if {$i >= 0} {
            lassign [lindex $solutions $i $out] re im
            set zr [expr {$zr + $re}]
            set zi [expr {$zi + $im}]
        }
        set j [index $net $b]
        if {$j >= 0} {
            lassign [lindex $solutions $j $out] re im
            set zr [expr {$zr - $re}]
            set zi [expr {$zi - $im}]
        }
        set part [expr {($zr * $zr + $zi * $zi) * $psd}]
        if {[dict exists $breakdown $name]} {
            set part_before [dict get $breakdown $name]
        } else {
            set part_before 0.0
        }
        dict set breakdown $name [expr {$part_before + $part}]
        set total [expr {$total + $part}]
    }
    return [dict create total $total sources $breakdown]
}

# Input-referred noise current density at f_hz in A/rtHz for a signal
# current into in_node, as a dict: total, and each source's density alone.
proc ::network::input_noise {net f_hz in_node out_node} {
    set output [noise_psd $net $f_hz $out_node]
    lassign [transimpedance $net $f_hz $in_node $out_node] re im
    set gain_squared [expr {$re * $re + $im * $im}]
    set sources [dict create]
    dict for {name psd} [dict get $output sources] {
        dict set sources $name [expr {sqrt($psd / $gain_squared)}]
    }
    return [dict create total [expr {sqrt([dict get $output total] / $gain_squared)}] sources $sources]
}
