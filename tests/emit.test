# Tests of the netlist that woosize emits, against the xschem netlist of the same sizes

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {tables tia rail size emit} {
    source [file join $root woosize lib $library.tcl]
}
set lvs_setup [file join $here cases emit lvs_setup.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_emit_[pid]_[clock microseconds]]
file mkdir $scratch

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc design_sizes {} {
    return [::tia::read_sizes [file join $::root design tia.sizes.tcl]]
}

# The netlist of `make netlist`, which must exist and be newer than its sources.
proc xschem_netlist {path} {
    if {![file isfile $path]} {
        error "$path is missing; run `make netlist` first"
    }
    foreach source {design/tia.sizes.tcl xschem/tia.sch} {
        if {[file mtime [file join $::root $source]] > [file mtime $path]} {
            error "$path is older than $source; run `make netlist` first"
        }
    }
    return [read_text $path]
}

# ---- netgen ---------------------------------------------------------------------

# netgen's verdict from its output file: match, property errors or no match.
# An output without a final result is an error, never a pass.
proc netgen_verdict {path} {
    if {![file isfile $path]} {
        error "$path: netgen wrote no output file"
    }
    set lines [split [read_text $path] \n]
    set final [lsearch -inline -glob $lines "Final result:*"]
    if {$final eq ""} {
        error "$path: netgen's output holds no verdict (no 'Final result:' line)"
    }
    if {$final ne "Final result: Circuits match uniquely."} {
        return "no match"
    }
    if {"Property errors were found." in $lines
            || "Netlists match uniquely with property errors." in $lines} {
        return "property errors"
    }
    if {"Netlists match uniquely." ni $lines} {
        error "$path: a final match without the line 'Netlists match uniquely.'"
    }
    return match
}

# Compares two netlists of the cell tia in a run folder of their own.
proc netgen_compare {name text_a text_b} {
    global env lvs_setup
    if {[auto_execok netgen] eq ""} {
        error "netgen is not on PATH, so the netlists cannot be compared"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit_setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    if {![file isfile $kit_setup]} {
        error "no netgen setup of the kit at $kit_setup"
    }
    set dir [file join $::scratch netgen-$name]
    file mkdir $dir
    write_text [file join $dir a.spice] $text_a
    write_text [file join $dir b.spice] $text_b

    # netgen reports a broken setup file only in its log, and goes on without it
    set log [exec sh -c {cd "$1" && shift && exec "$@"} sh $dir \
        netgen -batch lvs "a.spice tia" "b.spice tia" $lvs_setup comparison.out 2>@1]
    write_text [file join $dir netgen.log] $log
    if {[regexp -line {^Error .*|There were errors reading the setup file} $log line]} {
        error "netgen: $line (see [file join $dir netgen.log])"
    }
    return [netgen_verdict [file join $dir comparison.out]]
}

test emit-netgen-match "the emitted netlist of design/tia.sizes.tcl matches the xschem netlist in netgen" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    netgen_compare match [::emit::netlist [design_sizes]] $xschem
} -result match

test emit-netgen-width "one device 4 um wider is a property error" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    set sizes [design_sizes]
    set text [::emit::netlist $sizes]
    set wider [::size::number [expr {[dict get $sizes inv2_n w] + 4.0}]]
    set changes [regsub -line {^(XM_inv2_n .* w=)[0-9.]+u } $text "\\1${wider}u " text]
    list $changes [netgen_compare width $text $xschem]
} -result {1 {property errors}}

test emit-netgen-fingers "one device with half its fingers is a property error" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    set sizes [design_sizes]
    set text [::emit::netlist $sizes]
    set fewer [expr {[dict get $sizes inv2_n ng] / 2}]
    set changes [regsub -line {^(XM_inv2_n .* ng=)[0-9]+ } $text "\\1$fewer " text]
    list $changes [netgen_compare fingers $text $xschem]
} -result {1 {property errors}}

test emit-netgen-swap "the drain and gate nets of M_inv3_n swapped do not match" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    set text [::emit::netlist [design_sizes]]
    set changes [regsub -line {^XM_inv3_n OUT N2 } $text {XM_inv3_n N2 OUT } text]
    list $changes [netgen_compare swap $text $xschem]
} -result {1 {no match}}

test emit-netgen-units "R_G0 as two units of the same total length does not match" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    set sizes [design_sizes]
    dict set sizes rg0 units 2
    dict set sizes rg0 l [expr {2 * [dict get $sizes rg0 l]}]
    netgen_compare units [::emit::netlist $sizes] $xschem
} -result {no match}

test emit-netgen-no-verdict "a netgen output cut before its verdict is an error" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    netgen_compare cut [::emit::netlist [design_sizes]] $xschem
    set path [file join $scratch netgen-cut comparison.out]
    set lines [split [read_text $path] \n]
    write_text $path [join [lrange $lines 0 [expr {[lsearch $lines "Netlists match*"] - 1}]] \n]
    netgen_verdict $path
} -returnCodes error -match glob -result "*holds no verdict*"

test emit-missing-xschem-netlist "a missing xschem netlist asks for make netlist" -body {
    xschem_netlist [file join $scratch nosuch tia.spice]
} -returnCodes error -match glob -result "*missing; run `make netlist` first"

# ---- sizes ----------------------------------------------------------------------

# Inverters of 8 and 4 fingers (2 um nmos, 4 um pmos) and the stages that
# W3 = W1 + W2 makes of them.
proc eight_four_sizes {} {
    set sizes {}
    foreach {stem fingers} {inv1 8 load1 4 inv2 12 inv3 8 load3 12} {
        dict set sizes ${stem}_n [list w [expr {2.0 * $fingers}] l 0.25 ng $fingers]
        dict set sizes ${stem}_p [list w [expr {4.0 * $fingers}] l 0.25 ng $fingers]
    }
    return $sizes
}

test emit-w3-width "inv2_n 1 um wider than inv1_n and load1_n together is refused" -body {
    set sizes [dict merge [design_sizes] [eight_four_sizes] {inv2_n {w 25.0 l 0.25 ng 12}}]
    ::emit::netlist $sizes
} -returnCodes error -result "tia_sizes: inv2_n has w 25.0 um, but W3 = W1 + W2 needs the 24.0 um of inv1_n and load1_n together"

test emit-w3-fingers "load3_p with one finger short is refused" -body {
    set sizes [dict merge [design_sizes] [eight_four_sizes] {load3_p {w 48.0 l 0.25 ng 11}}]
    ::emit::netlist $sizes
} -returnCodes error -result "tia_sizes: load3_p has ng 11, but stage 3 as the pair of inv1 and inv2 scaled to inv3's 8 fingers needs load3 / inv3 = 12 / 8"

test emit-w3-stage3-scaled "stage 3 at three quarters of stage 1, 6 and 9 fingers, is taken" -body {
    set sizes [dict merge [design_sizes] [eight_four_sizes] \
        {inv3_n {w 12.0 l 0.25 ng 6} inv3_p {w 24.0 l 0.25 ng 6} load3_n {w 18.0 l 0.25 ng 9} load3_p {w 36.0 l 0.25 ng 9}}]
    regexp -all -line {^XM_load3_n .* w=18.0u } [::emit::netlist $sizes]
} -result 1

test emit-w3-stage3-width "load3_n 2 um narrower than stage 3's scale is refused" -body {
    set sizes [dict merge [design_sizes] [eight_four_sizes] \
        {inv3_n {w 12.0 l 0.25 ng 6} inv3_p {w 24.0 l 0.25 ng 6} load3_n {w 16.0 l 0.25 ng 9} load3_p {w 36.0 l 0.25 ng 9}}]
    ::emit::netlist $sizes
} -returnCodes error -result "tia_sizes: load3_n has w 16.0 um, but stage 3 as the pair of inv1 and inv2 scaled to inv3's 12.0 um needs 18.0 um"

test emit-missing-entry "a sizes dict without mlf is refused" -body {
    set sizes [design_sizes]
    dict unset sizes mlf
    ::emit::netlist $sizes
} -returnCodes error -result "tia_sizes: no entry mlf"

test emit-computed-width "a width computed as 1.1 + 2.2 um prints as 3.3u" -body {
    set sizes [design_sizes]
    dict set sizes inv1_n w 1.1
    dict set sizes load1_n w 2.2
    dict set sizes inv3_n w 1.1
    foreach stem {inv2 load3} {
        dict set sizes ${stem}_n w [expr {1.1 + 2.2}]
    }
    set text [::emit::netlist $sizes]
    list [dict get $sizes inv2_n w] [regexp -all -line {^XM_(inv2|load3)_n .* w=3\.3u } $text]
} -result {3.3000000000000003 2}

test emit-write-failure "a refused sizes dict leaves the earlier netlist and no temporary file" -body {
    set dir [file join $scratch write]
    set path [file join $dir tia.spice]
    ::emit::write_netlist [design_sizes] $path
    set good [read_text $path]
    set sizes [design_sizes]
    dict set sizes inv2_p ng 13
    set code [catch {::emit::write_netlist $sizes $path}]
    list $code [expr {[read_text $path] eq $good}] [glob -nocomplain -tails -directory $dir *]
} -result {1 1 tia.spice}

# ---- ngspice --------------------------------------------------------------------

# The nets of the device lines of the cell tia other than its ports.
proc internal_nets {text} {
    set nets {}
    foreach line [split $text \n] {
        if {$line eq ".ends"} {
            break
        }
        if {![string match X* $line]} {
            continue
        }
        set words [split $line]
        set first_parameter [lsearch -glob $words *=*]
        foreach net [lrange $words 1 [expr {$first_parameter - 2}]] {
            if {$net ni {IN OUT VC VCORE VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Both netlists in one deck at tt, 27 C, each cell on its own IN and OUT;
# returns the dict of node voltages from ngspice's print.
# The nodes of the two cells side by side, emitted first: the ports, the
# internal nets of tia and the rail's nets.
proc node_pairs {emitted} {
    set pairs {v(in1) v(in2) v(out1) v(out2) v(vcore1) v(vcore2)}
    foreach net [internal_nets $emitted] {
        lappend pairs "v(x1.[string tolower $net])" "v(x2.[string tolower $net])"
    }
    lappend pairs v(x1.nref) v(x2.nref) v(x1.nb) v(x2.nb)
    foreach net {vm a g pb su z} {
        lappend pairs "v(x1.xrail.$net)" "v(x2.xrail.$net)"
    }
    return $pairs
}

proc op_voltages {emitted xschem} {
    global env
    set dir [file join $::scratch op]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set probes {}
    foreach {emitted_node xschem_node} [node_pairs $emitted] {
        lappend probes $emitted_node $xschem_node
    }
    set deck [list "* emitted and xschem netlists of tia side by side, tt, 27 C" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".temp 27" ".option seed=1" \
        [regsub -line {^\.subckt tia } $xschem {.subckt tia_xschem }] \
        [regsub -all {core_rail} [regsub -line {^\.subckt tia } $emitted {.subckt tia_woosize }] core_rail_woosize] \
        "Vdd vdd 0 1.2" "Vvc vc 0 0.8" \
        "x1 in1 out1 vc vcore1 vdd 0 tia_woosize" "x2 in2 out2 vc vcore2 vdd 0 tia_xschem" \
        .control "set num_threads=1" "set numdgt=12" op "print [join $probes]" .endc .end]
    write_text [file join $dir op.sp] "[join $deck \n]\n"

    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c {cd "$1" && ngspice -b -o ngspice.log op.sp} sh $dir 2>@1} message]} {
        error "ngspice failed in $dir: $message"
    }
    set log [read_text [file join $dir ngspice.log]]
    if {[regexp -line -nocase {^\s*(error|fatal).*|.*\merror:.*} $log line]} {
        error "ngspice in $dir: $line"
    }
    set voltages {}
    foreach {- name value} [regexp -all -inline -line {^(v\(\S+\)) = (\S+)$} $log] {
        dict set voltages $name $value
    }
    foreach probe $probes {
        if {![dict exists $voltages $probe]} {
            error "ngspice in $dir printed no $probe"
        }
    }
    return $voltages
}

test emit-op "every node of the emitted cell sits within 1 uV of the xschem cell's at tt" -body {
    set xschem [xschem_netlist [file join $root build netlist tia.spice]]
    set emitted [::emit::netlist [design_sizes]]
    set voltages [op_voltages $emitted $xschem]
    set pairs [node_pairs $emitted]
    set off {}
    foreach {emitted_node xschem_node} $pairs {
        set difference_uv [expr {1e6 * abs([dict get $voltages $emitted_node] - [dict get $voltages $xschem_node])}]
        if {$difference_uv > 1.0} {
            lappend off "$emitted_node $difference_uv uV"
        }
    }
    # IN, OUT, VCORE, N1, N2, the nodes inside both rppd chains and the
    # rail's eight
    set sizes [design_sizes]
    set expected [expr {5 + [dict get $sizes rg0 units] - 1 + [dict get $sizes rl0 units] - 1 + 8}]
    list [expr {[llength $pairs] / 2 == $expected}] $off
} -result {1 {}}

file delete -force $scratch
cleanupTests
