# Tests of the schematic netlists (xschem/netlist.sh on xschem/tia.sch and
# xschem/tb/*.sch). Each runs on a copy of the sources, as a clean clone has
# them, with HOME set to a fresh empty folder: design review R1 saw xschem
# write the top cell as a comment, or no netlist, and still exit as usual.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp_base woosize-netlist-[pid]-[clock clicks]]
file mkdir $scratch

# The files a clean clone holds that the netlists need, copied to a new tree.
proc clean_tree {} {
    global root scratch
    set tree [file join $scratch tree-[clock clicks]]
    file mkdir [file join $tree xschem tb] [file join $tree design]
    foreach f {xschem/netlist.sh xschem/tia.sch xschem/tia.sym xschem/core_rail.sch xschem/core_rail.sym design/tia.sizes.tcl} {
        file copy [file join $root $f] [file join $tree $f]
    }
    foreach f [glob -directory [file join $root xschem tb] *.sch] {
        file copy $f [file join $tree xschem tb]
    }
    return $tree
}

# Runs netlist.sh in tree with an empty HOME; returns {exit_code output}.
proc netlist {tree sch outdir outname mode} {
    global scratch
    set home [file join $scratch home-[clock clicks]]
    file mkdir $home
    set saved_home $::env(HOME)
    set ::env(HOME) $home
    set code 0
    if {[catch {exec sh [file join $tree xschem netlist.sh] \
            [file join $tree $sch] [file join $tree $outdir] $outname $mode 2>@1} out opts]} {
        set code 1
        set status [dict get $opts -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {set code [lindex $status 2]}
    }
    set ::env(HOME) $saved_home
    return [list $code $out]
}

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The dict tia_sizes of a tree's sizes file, read in an interpreter of its own.
proc read_sizes {tree} {
    set reader [interp create]
    $reader eval [list source [file join $tree design tia.sizes.tcl]]
    set sizes [$reader eval {set tia_sizes}]
    interp delete $reader
    return $sizes
}

# Rewrites the tree's sizes file with one change made by script (on tia_sizes).
proc patch_sizes {tree script} {
    set path [file join $tree design tia.sizes.tcl]
    set tia_sizes [read_sizes $tree]
    eval $script
    set f [open $path w]
    puts $f "# patched by tests/netlist.test"
    puts $f [list set tia_sizes $tia_sizes]
    close $f
}

# The lines of a netlist that name a device (spice element lines).
proc device_lines {text prefix} {
    lsearch -all -inline -regexp [split $text \n] "^$prefix"
}

test netlist-clean-home "a clean tree and an empty HOME give `.subckt tia IN OUT VC VCORE VDD VSS` and the rail's subcircuit" -body {
    set tree [clean_tree]
    lassign [netlist $tree xschem/tia.sch build/netlist tia.spice subckt] code out
    set lines [split [read_text [file join $tree build netlist tia.spice]] \n]
    list $code [expr {".subckt tia IN OUT VC VCORE VDD VSS" in $lines}] \
        [expr {".subckt core_rail VDD VCORE VSS NREF NB" in $lines}] \
        [expr {"xrail VDD VCORE VSS NREF NB core_rail" in $lines}] \
        [llength [lsearch -all -regexp $lines {^\.ends}]] [llength [lsearch -all -regexp $lines {IS MISSING}]]
} -result {0 1 1 1 2 0}

test netlist-core-supply "every inverter of the TIA runs from VCORE, and VDD reaches only the rail" -body {
    set tree [clean_tree]
    netlist $tree xschem/tia.sch build/netlist tia.spice subckt
    set text [read_text [file join $tree build netlist tia.spice]]
    set tia [string range $text [string first ".subckt tia " $text] [string first ".ends" $text]]
    set p_on_core [llength [device_lines $tia {XM_(inv|load)[13]?_p \S+ \S+ VCORE VCORE }]]
    set p_on_core [expr {$p_on_core + [llength [device_lines $tia {XM_inv2_p \S+ \S+ VCORE VCORE }]]}]
    list $p_on_core [llength [lsearch -all -regexp [split $tia \n] {^X[^r].* VDD}]]
} -result {5 0}

test netlist-devices "every device of the sizes file is in the netlist, with its size" -body {
    set tree [clean_tree]
    netlist $tree xschem/tia.sch build/netlist tia.spice subckt
    set text [read_text [file join $tree build netlist tia.spice]]
    set sizes [read_sizes $tree]
    set missing {}
    foreach dev {inv1_n inv1_p load1_n load1_p inv2_n inv2_p inv3_n inv3_p load3_n load3_p} {
        set want "XM_$dev .* w=[dict get $sizes $dev w]u l=[dict get $sizes $dev l]u ng=[dict get $sizes $dev ng] "
        if {![regexp -line $want $text]} {lappend missing $dev}
    }
    foreach {dev name} {mgf XM_GF mlf XM_LF} {
        set want "$name .* w=[dict get $sizes $dev w]u l=[dict get $sizes $dev l]u ng=[dict get $sizes $dev ng] "
        if {![regexp -line $want $text]} {lappend missing $dev}
    }
    foreach {dev name} {rg0 R_G0 rl0 R_L0} {
        set unit "w=[dict get $sizes $dev w]e-6 l=[dict get $sizes $dev l]e-6 m=1 b=[dict get $sizes $dev b]"
        set units [llength [device_lines $text "X${name}_\\d+ \\S+ \\S+ VSS rppd $unit\$"]]
        if {$units != [dict get $sizes $dev units]} {lappend missing "$dev: $units units"}
    }
    foreach {dev name} {rail_rep_n M_rep_n rail_rep_p M_rep_p rail_sense M_sense rail_b1 M_b1
            rail_b2 M_b2 rail_mirror M_p1 rail_mirror M_p2 rail_mirror M_load rail_ref M_ref
            rail_drv M_drv rail_pass M_pass rail_su1 M_su1 rail_su2 M_su2 rail_su3 M_su3} {
        set want "X$name .* w=[dict get $sizes $dev w]u l=[dict get $sizes $dev l]u ng=[dict get $sizes $dev ng] "
        if {![regexp -line $want $text]} {lappend missing $dev}
    }
    foreach {dev name model} {rail_rref R_ref rppd rail_rz R_z rppd} {
        set want "X$name \\S+ \\S+ VSS $model w=[dict get $sizes $dev w]e-6 l=[dict get $sizes $dev l]e-6 m=1 b=[dict get $sizes $dev b]\$"
        if {![regexp -line $want $text]} {lappend missing $dev}
    }
    foreach {dev name} {rail_cc C_c rail_cdec C_dec} {
        set want "X$name \\S+ \\S+ cap_cmim w=[dict get $sizes $dev w]e-6 l=[dict get $sizes $dev l]e-6 m=[dict get $sizes $dev m]\$"
        if {![regexp -line $want $text]} {lappend missing $dev}
    }
    set missing
} -result {}

test netlist-feedback-nets "the feedback chains run OUT to IN and N2 to N1; M_GF and M_LF on VC" -body {
    set tree [clean_tree]
    patch_sizes $tree {dict set tia_sizes rg0 units 2; dict set tia_sizes rl0 units 3}
    netlist $tree xschem/tia.sch build/netlist tia.spice subckt
    set text [read_text [file join $tree build netlist tia.spice]]
    set nets {}
    foreach line [device_lines $text {X(M_GF|M_LF|R_G0_|R_L0_)}] {
        lappend nets [lrange $line 0 2]
    }
    set nets
} -result {{XM_GF OUT VC} {XR_G0_1 OUT N_R_G0_1} {XR_G0_2 N_R_G0_1 IN} {XM_LF N2 VC} {XR_L0_1 N2 N_R_L0_1} {XR_L0_2 N_R_L0_1 N_R_L0_2} {XR_L0_3 N_R_L0_2 N1}}

test netlist-sizes-change "a change of design/tia.sizes.tcl alone reaches the netlist" -body {
    set tree [clean_tree]
    patch_sizes $tree {
        dict set tia_sizes mgf w 77.5
        dict set tia_sizes inv3_p ng 9
        dict set tia_sizes rl0 l 2.25
        dict set tia_sizes rl0 units 7
    }
    lassign [netlist $tree xschem/tia.sch build/netlist tia.spice subckt] code out
    set text [read_text [file join $tree build netlist tia.spice]]
    list $code [regexp -line {^XM_GF OUT VC IN VSS sg13_lv_nmos w=77.5u } $text] \
        [regexp -line {^XM_inv3_p .* ng=9 } $text] \
        [llength [device_lines $text {XR_L0_[0-9]+ .* l=2.25e-6 }]]
} -result {0 1 1 7}

test netlist-missing-schematic "a missing schematic fails and overwrites nothing" -body {
    set tree [clean_tree]
    netlist $tree xschem/tia.sch build/netlist tia.spice subckt
    set good [read_text [file join $tree build netlist tia.spice]]
    lassign [netlist $tree xschem/nosuch.sch build/netlist tia.spice subckt] code out
    list [expr {$code != 0}] [string match "*no schematic*" $out] \
        [expr {[read_text [file join $tree build netlist tia.spice]] eq $good}] \
        [glob -nocomplain -directory [file join $tree build netlist] .netlist.*]
} -result {1 1 1 {}}

test netlist-missing-symbol "a bench whose tia symbol IS MISSING fails and overwrites nothing" -body {
    set tree [clean_tree]
    netlist $tree xschem/tb/op.sch build/benches op.spice bench
    set good [read_text [file join $tree build benches op.spice]]
    file delete [file join $tree xschem tia.sym]
    lassign [netlist $tree xschem/tb/op.sch build/benches op.spice bench] code out
    list [expr {$code != 0}] [string match "*IS MISSING*" $out] \
        [expr {[read_text [file join $tree build benches op.spice]] eq $good}]
} -result {1 1 1}

test netlist-bad-sizes "a size missing from the sizes file fails ('?' value) and overwrites nothing" -body {
    set tree [clean_tree]
    netlist $tree xschem/tia.sch build/netlist tia.spice subckt
    set good [read_text [file join $tree build netlist tia.spice]]
    patch_sizes $tree {dict unset tia_sizes mlf}
    lassign [netlist $tree xschem/tia.sch build/netlist tia.spice subckt] code out
    list [expr {$code != 0}] [string match "*did not evaluate*" $out] \
        [expr {[read_text [file join $tree build netlist tia.spice]] eq $good}]
} -result {1 1 1}

test netlist-wrong-kit "PDK=nokit in the environment still netlists on ihp-sg13g2" -body {
    set tree [clean_tree]
    set saved [array get ::env PDK]
    set ::env(PDK) nokit
    lassign [netlist $tree xschem/tia.sch build/netlist tia.spice subckt] code out
    unset ::env(PDK)
    array set ::env $saved
    set text [read_text [file join $tree build netlist tia.spice]]
    list $code [expr {".subckt tia IN OUT VC VCORE VDD VSS" in [split $text \n]}] [regexp {IS MISSING} $text]
} -result {0 1 0}

foreach bench {ac noise op predict} {
    test netlist-bench-$bench "the $bench bench is a plain deck that calls tia and includes its body" -body {
        set tree [clean_tree]
        lassign [netlist $tree xschem/tb/$bench.sch build/benches $bench.spice bench] code out
        set lines [split [read_text [file join $tree build benches $bench.spice]] \n]
        list $code \
            [expr {"x1 in out vc vcore vdd 0 tia" in $lines}] \
            [llength [lsearch -all -regexp $lines {^\.(subckt|SUBCKT)}]] \
            [expr {[lsearch $lines ".include ../netlist/tia.spice"] < [lsearch $lines ".include ../../xschem/tb/$bench.ctl"]}] \
            [expr {[lsearch $lines ".include ../netlist/tia.spice"] >= 0}] \
            [expr {"Vdd vdd 0 {vdd}" in $lines}] [expr {"Vvc vc 0 dc 0.6" in $lines}] \
            [expr {"Iin 0 in dc 0 ac 1" in $lines}] [expr {"Cpd in 0 0.5p m=1" in $lines}] \
            [expr {"Cl out 0 {cl_load} m=1" in $lines}] \
            [expr {".param vdd=1.2" in $lines}] [expr {".param cl_load=100f" in $lines}]
    } -result {0 1 0 1 1 1 1 1 1 1 1 1}
}

foreach bench {railop startup loadstep psrr} {
    test netlist-bench-$bench "the $bench bench is a plain deck that calls tia with VCORE and includes its body" -body {
        set tree [clean_tree]
        lassign [netlist $tree xschem/tb/$bench.sch build/benches $bench.spice bench] code out
        set lines [split [read_text [file join $tree build benches $bench.spice]] \n]
        list $code \
            [llength [lsearch -all -regexp $lines {^x1 in out vc vcore vdd 0 tia$}]] \
            [llength [lsearch -all -regexp $lines {^\.(subckt|SUBCKT)}]] \
            [expr {[lsearch $lines ".include ../netlist/tia.spice"] >= 0}] \
            [expr {[lsearch $lines ".include ../../xschem/tb/$bench.ctl"] > [lsearch $lines ".include ../netlist/tia.spice"]}]
    } -result {0 1 0 1 1}
}

test netlist-bad-mode "a mode other than subckt or bench is refused" -body {
    set tree [clean_tree]
    lindex [netlist $tree xschem/tia.sch build/netlist tia.spice lvs] 0
} -result 2

file delete -force $scratch
cleanupTests
