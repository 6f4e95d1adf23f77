# Tests of `woosize size` on the built tables

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {spice tables triode response network tia rail size emit} {
    source [file join $root woosize lib $library.tcl]
}
set tables_dir [expr {[info exists ::env(WOOSIZE_TABLES)] ? $::env(WOOSIZE_TABLES) : [file join $root build tables]}]
set cases [file join $here cases size]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    woosize_size_[pid]_[clock microseconds]]
file mkdir $scratch

# output folders of the runs that succeeded
set written {}
set run_count 0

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

# Runs woosize size with the tables; returns {exit_code stdout stderr}.
proc size_run {args} {
    set out_file [file join $::scratch run.out]
    set err_file [file join $::scratch run.err]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root woosize woosize.tcl] size \
            --dir $::tables_dir {*}$args > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error "woosize did not run: $message"
        }
        set code [lindex $error_code 2]
    }
    set texts {}
    foreach path [list $out_file $err_file] {
        lappend texts [string trimright [read_text $path] \n]
        file delete $path
    }
    return [list $code {*}$texts]
}

# A good run into a fresh output folder; returns {folder stdout}.
proc fresh_run {targets} {
    set out [file join $::scratch out-[incr ::run_count]]
    lassign [size_run --targets $targets --out $out] code stdout stderr
    if {$code != 0} {
        error "woosize size --targets $targets failed: $stderr"
    }
    lappend ::written $out
    return [list $out $stdout]
}

# The run of small.tcl, made once and shared by the cases that read it.
proc small_run {} {
    if {![info exists ::small_run]} {
        set ::small_run [fresh_run [file join $::cases small.tcl]]
    }
    return $::small_run
}

# A copy of a targets file of the cases with one exact change, in the scratch folder.
proc targets_variant {name base old new} {
    set text [read_text [file join $::cases $base]]
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "$base holds '$old' other than once, for the case $name"
    }
    set path [file join $::scratch $name]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# A targets dict written as a targets file in the scratch folder.
proc targets_file {name targets} {
    set path [file join $::scratch $name]
    write_text $path "[list set tia_targets $targets]\n"
    return $path
}

# Every file of a folder, hidden ones too, with its bytes.
proc folder_state {dir} {
    set names [concat [glob -nocomplain -tails -directory $dir *] \
        [glob -nocomplain -tails -directory $dir -types hidden *]]
    set state {}
    foreach name [lsort $names] {
        if {$name in {. ..}} {
            continue
        }
        set chan [open [file join $dir $name] rb]
        lappend state $name [read $chan]
        close $chan
    }
    return $state
}

# Runs a case that must be refused with the small run's folder as its output,
# and returns the exit code, whether that folder is unchanged, and the message.
proc refused {args} {
    set out [lindex [small_run] 0]
    set before [folder_state $out]
    lassign [size_run {*}$args --out $out] code stdout stderr
    set state [expr {[folder_state $out] eq $before ? "unchanged" : "changed"}]
    return "$code $state\n$stderr"
}

proc sizes_of {out} {
    return [::tia::read_sizes [file join $out tia.sizes.tcl]]
}

# How the second number compares with the first.
proc relation {first second} {
    if {$second > $first} {
        return more
    } elseif {$second < $first} {
        return fewer
    }
    return equal
}

# Two targets files run as A then B and as B then A, each in a fresh
# folder; returns the relation of B's figure to A's in each order.
proc both_orders {targets_a targets_b figure} {
    set relations {}
    foreach order [list [list $targets_a $targets_b] [list $targets_b $targets_a]] {
        set values {}
        foreach targets $order {
            set out [lindex [fresh_run $targets] 0]
            dict set values $targets [{*}$figure [sizes_of $out]]
        }
        lappend relations [relation [dict get $values $targets_a] [dict get $values $targets_b]]
    }
    return $relations
}

# ---- bad input ------------------------------------------------------------------

test size-bad-missing "a missing targets file is refused and the earlier output stays" -body {
    refused --targets [file join $scratch nosuch.tcl]
} -match glob -result "1 unchanged\nwoosize size: */nosuch.tcl: missing targets file"

test size-bad-syntax "a targets file with a brace left open is refused" -body {
    # small.tcl cut after its first ten lines, inside the dict
    set lines [lrange [split [read_text [file join $cases small.tcl]] \n] 0 9]
    set path [file join $scratch unclosed.tcl]
    write_text $path "[join $lines \n]\n"
    refused --targets $path
} -match glob -result "1 unchanged\nwoosize size: */unclosed.tcl: garbled targets file: missing close-brace"

test size-bad-not-dict "a tia_targets that is not a dict is refused" -body {
    refused --targets [file join $cases not_dict.tcl]
} -match glob -result "1 unchanged\nwoosize size: */not_dict.tcl: tia_targets is not a dict"

test size-bad-length "an inverter length of 0.1 um, below the kit's least, is refused" -body {
    refused --targets [targets_variant short_length.tcl small.tcl \
        "inverter_l_um            0.25" "inverter_l_um            0.1"]
} -match glob -result "1 unchanged\nwoosize size: */short_length.tcl: inverter_l_um: length 0.1 um is below the kit's 0.13 um"

test size-bad-grid "a finger width of 2.005 um, off the 10 nm grid, is refused" -body {
    refused --targets [targets_variant off_grid.tcl small.tcl \
        "n_finger_width_um        2" "n_finger_width_um        2.005"]
} -match glob -result "1 unchanged\nwoosize size: */off_grid.tcl: n_finger_width_um 2.005 um is not a multiple of 10 nm"

test size-bad-kit "a kit without tables is refused" -body {
    refused --targets [file join $cases small.tcl] --kit nokit
} -result "1 unchanged\nwoosize size: kit 'nokit' has no tables here (woosize knows ihp-sg13g2)"

test size-bad-choice "an unknown key in the choices is refused" -body {
    refused --targets [targets_variant unknown_choice.tcl small.tcl \
        "        inv1_fingers             {6 8}\n" \
        "        inv1_fingers             {6 8}\n        inv2_fingers             {9 12}\n"]
} -match glob -result "1 unchanged\nwoosize size: */unknown_choice.tcl: choices has an unknown key inv2_fingers (known: *)"

test size-bad-row "a row without min or max is refused" -body {
    refused --targets [targets_variant bare_row.tcl small.tcl \
        "peaking          {max 2}" "peaking          {2}"]
} -match glob -result "1 unchanged\nwoosize size: */bare_row.tcl: row peaking must be {min LIMIT} or {max LIMIT}"

test size-bad-row-two-limits "a row with both min and max is refused" -body {
    refused --targets [targets_variant two_limits.tcl small.tcl \
        "bw_every_setting {min 0.8}" "bw_every_setting {min 0.8 max 2}"]
} -match glob -result "1 unchanged\nwoosize size: */two_limits.tcl: row bw_every_setting must be {min LIMIT} or {max LIMIT}"

test size-bad-row-extra-key "a row with a second, unknown key is refused" -body {
    refused --targets [targets_variant typo_row.tcl small.tcl \
        "bw_every_setting {min 0.8}" "bw_every_setting {min 0.8 typo 1}"]
} -match glob -result "1 unchanged\nwoosize size: */typo_row.tcl: row bw_every_setting must be {min LIMIT} or {max LIMIT}"

test size-bad-ratio-range "a bw_ratio limit of one leaves no range and is refused" -body {
    refused --targets [targets_variant ratio_one.tcl small.tcl \
        "bw_ratio         {max 1.25}" "bw_ratio         {max 1.0}"]
} -match glob -result "1 unchanged\nwoosize size: */ratio_one.tcl: row bw_ratio leaves no range to weigh a shortfall against"

# ---- stage 3 and the reference's choices -------------------------------------------

test size-bad-stage3-missing "targets without a stage-3 choice are refused" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict unset targets choices stage3_over_stage1
    refused --targets [targets_file no_stage3.tcl $targets]
} -match glob -result "1 unchanged\nwoosize size: */no_stage3.tcl: choices gives no stage3_over_stage1"

test size-bad-stage3-negative "a negative stage-3 ratio is refused" -body {
    refused --targets [targets_variant stage3_negative.tcl small.tcl \
        "stage3_over_stage1       {1.0}" "stage3_over_stage1       {1.0 -0.5}"]
} -match glob -result "1 unchanged\nwoosize size: */stage3_negative.tcl: stage3_over_stage1 holds '-0.5', not a positive number"

test size-bad-stage3-garbled "a stage-3 ratio that is no number is refused" -body {
    refused --targets [targets_variant stage3_garbled.tcl small.tcl \
        "stage3_over_stage1       {1.0}" "stage3_over_stage1       {1.0 x0.75}"]
} -match glob -result "1 unchanged\nwoosize size: */stage3_garbled.tcl: stage3_over_stage1 holds 'x0.75', not a positive number"

test size-bad-reference-missing "rail choices without the reference margin are refused" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict unset targets choices rail reference_gm_margin
    refused --targets [targets_file no_reference.tcl $targets]
} -match glob -result "1 unchanged\nwoosize size: */no_reference.tcl: rail choices gives no reference_gm_margin"

test size-bad-reference-negative "a negative reference margin is refused" -body {
    refused --targets [targets_variant reference_negative.tcl small.tcl \
        "reference_gm_margin      1.1" "reference_gm_margin      {1.1 -1.2}"]
} -match glob -result "1 unchanged\nwoosize size: */reference_negative.tcl: rail reference_gm_margin (the reference current as a multiple of the slow-cold unit's) holds '-1.2', not a positive number"

test size-bad-reference-garbled "a reference margin that is no number is refused" -body {
    refused --targets [targets_variant reference_garbled.tcl small.tcl \
        "reference_gm_margin      1.1" "reference_gm_margin      1.1uA"]
} -match glob -result "1 unchanged\nwoosize size: */reference_garbled.tcl: rail reference_gm_margin (the reference current as a multiple of the slow-cold unit's) holds '1.1uA', not a positive number"

test size-reference-too-low "a reference margin under which the rail regulates at the slow-cold corner is never chosen" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict set targets choices rail reference_gm_margin {1.1 0.8}
    lassign [fresh_run [targets_file low_reference.tcl $targets]] out stdout
    list [regexp -line {^candidate: .*reference 0\.8: the rail regulates at the slow-cold corner} $stdout] \
        [regexp -line {^chosen: .*reference 1\.1,} $stdout]
} -result {1 1}

# ---- parallel workers -------------------------------------------------------------

test size-jobs "-j 1 and -j 3 write the same files and print the same lines" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict set targets choices stage3_over_stage1 {1.0 0.5}
    dict set targets choices rail reference_gm_margin {1.1 1.2}
    set path [targets_file jobs.tcl $targets]
    set results {}
    foreach jobs {1 3} {
        set out [file join $scratch jobs-$jobs]
        lassign [size_run --targets $path --out $out -j $jobs] code stdout stderr
        lappend results [list $code [string map [list $out OUT] $stdout] [folder_state $out]]
    }
    list [lindex $results 0 0] [expr {[lindex $results 0] eq [lindex $results 1]}] \
        [regexp -all -line {^candidate: } [lindex $results 0 1]]
} -result {0 1 6}

test size-bad-jobs "-j 0 is refused" -body {
    refused --targets [file join $cases small.tcl] -j 0
} -result "1 unchanged\nwoosize size: -j takes a whole number of at least 1, got '0'"

# ---- the rail's choices --------------------------------------------------------------

test size-bad-rail-missing "targets whose choices hold no rail are refused" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict unset targets choices rail
    refused --targets [targets_file no_rail.tcl $targets]
} -match glob -result "1 unchanged\nwoosize size: */no_rail.tcl: choices gives no rail"

test size-bad-rail-key "a rail choice that is missing is refused" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    dict unset targets choices rail drop_fraction
    refused --targets [targets_file rail_no_fraction.tcl $targets]
} -match glob -result "1 unchanged\nwoosize size: */rail_no_fraction.tcl: rail choices gives no drop_fraction"

test size-bad-rail-fingers "half a finger in the reference is refused" -body {
    refused --targets [targets_variant rail_half_finger.tcl small.tcl \
        "b1_fingers               5" "b1_fingers               5.5"]
} -match glob -result "1 unchanged\nwoosize size: */rail_half_finger.tcl: rail b1_fingers holds '5.5', not a whole number"

test size-bad-rail-corner "a slow-cold corner of an unknown res corner is refused" -body {
    refused --targets [targets_variant rail_res.tcl small.tcl \
        "temp_c -40 res wcs\}" "temp_c -40 res worst\}"]
} -match glob -result "1 unchanged\nwoosize size: */rail_res.tcl: rail slow_cold_corner res is 'worst', not typ, bcs or wcs"

test size-bad-rail-fraction "a drop fraction over one is refused" -body {
    refused --targets [targets_variant rail_fraction.tcl small.tcl \
        "drop_fraction            0.3" "drop_fraction            1.5"]
} -match glob -result "1 unchanged\nwoosize size: */rail_fraction.tcl: rail drop_fraction is 1.5, more than the whole drop limit"

test size-bad-rail-garbled "a rail choice that is not a dict is refused" -body {
    refused --targets [targets_variant rail_driver.tcl small.tcl \
        "driver                   {l_um 0.25 finger_width_um 2 fingers 2}" \
        "driver                   {l_um 0.25 finger_width_um}"]
} -match glob -result "1 unchanged\nwoosize size: */rail_driver.tcl: rail driver is not a dict"

test size-rail-keys "the sizes file holds the rail's entries of design/tia.sizes.tcl, in its order and form" -body {
    set pattern {^    (rail_\w+) +\{(\w+) \S+ (\w+) \S+ (\w+) \S+\}$}
    set forms {}
    foreach path [list [file join [lindex [small_run] 0] tia.sizes.tcl] [file join $root design tia.sizes.tcl]] {
        set form {}
        foreach line [split [read_text $path] \n] {
            if {[regexp $pattern $line -> name a b c]} {
                lappend form [list $name $a $b $c]
            }
        }
        lappend forms $form
    }
    list [llength [lindex $forms 0]] [expr {[lindex $forms 0] eq [lindex $forms 1]}]
} -result {16 1}

test size-rail-report "woosize size prints the rail's reference, pass device and VCORE at every corner" -body {
    set stdout [lindex [small_run] 1]
    list [regexp {rail: reference rppd l [0-9.]+ um} $stdout] \
        [regexp {rail: pass device [0-9]+ fingers, drop [0-9.]+ mV} $stdout] \
        [regexp -line {^tt +1\.[0-9]+ +[0-9.]+ +[0-9.]+ +regulated$} $stdout]
} -result {1 1 1}

# ---- a reference past the resistor's table ---------------------------------------

# At 0.13 um the slow-cold unit needs a reference current that no rppd
# length of the table sets, so both of its candidates are unreachable.
set lengths_runs {}

# A run of small.tcl with the inverter lengths of l_choice, made once for
# each choice and shared by the cases that read it; returns {folder stdout}.
proc lengths_run {l_choice} {
    if {![dict exists $::lengths_runs $l_choice]} {
        set path [targets_variant lengths_[join $l_choice _].tcl small.tcl \
            "inverter_l_um            0.25" "inverter_l_um            {$l_choice}"]
        dict set ::lengths_runs $l_choice [fresh_run $path]
    }
    return [dict get $::lengths_runs $l_choice]
}

proc candidate_lines {stdout} {
    return [regexp -all -inline -line {^candidate: .*$} $stdout]
}

# A folder in the scratch folder that links every table but one, which is
# left out, or written with text when text is given.
proc tables_variant {name table {text ""}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    foreach path [glob -directory [file normalize $::tables_dir] *] {
        if {[file tail $path] ne $table} {
            file link -symbolic [file join $dir [file tail $path]] $path
        }
    }
    if {$text ne ""} {
        write_text [file join $dir $table] $text
    }
    return $dir
}

test size-rail-reference-unreachable "a 0.13 um candidate whose reference needs more than the rppd table reaches is unreachable, with that reason, first or last among the candidates" -body {
    set reason {: rail: [0-9.e+-]+ A needs more than [0-9.]+ Ohm in the reference at ss, -40 C$}
    set results {}
    foreach l_choice {{0.13 0.25} {0.25 0.13}} {
        set lines [candidate_lines [lindex [lengths_run $l_choice] 1]]
        set positions {}
        set with_reason 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {[string match "candidate: L 0.13 um,*" $line]} {
                lappend positions $i
                incr with_reason [regexp $reason $line]
            }
        }
        lappend results [list [llength $lines] $positions $with_reason]
    }
    set results
} -result {{4 {0 1} 2} {4 {2 3} 2}}

test size-rail-reference-outcome "the search chooses the same sizes with the unreachable 0.13 um candidates first, last or left out" -body {
    lassign [small_run] out stdout
    set chosen [regexp -inline -line {^chosen: .*$} $stdout]
    set sizes [sizes_of $out]
    set same {}
    foreach l_choice {{0.13 0.25} {0.25 0.13}} {
        lassign [lengths_run $l_choice] out stdout
        lappend same [expr {[regexp -inline -line {^chosen: .*$} $stdout] eq $chosen}] \
            [expr {[sizes_of $out] eq $sizes}]
    }
    list [llength $chosen] $same
} -result {1 {1 1 1 1}}

test size-rail-reference-missing-table "a missing rppd table still stops the search with 0.13 um in the choices" -body {
    refused --targets [targets_variant lengths_missing.tcl small.tcl \
        "inverter_l_um            0.25" "inverter_l_um            {0.13 0.25}"] \
        --dir [tables_variant no_rppd rppd_wcs_m40c.rppd.csv] -j 1
} -match glob -result "1 unchanged\nwoosize size: */no_rppd: rppd_wcs_m40c.rppd.csv is listed in index.txt but missing (run make tables)"

test size-rail-reference-garbled-table "a garbled rppd table still stops the search with 0.13 um in the choices" -body {
    set table rppd_wcs_m40c.rppd.csv
    set text [read_text [file join $tables_dir $table]]
    if {[string first "1,8,2313.63\n" $text] < 0} {
        error "$table holds no row 1,8,2313.63 to garble"
    }
    refused --targets [targets_variant lengths_garbled.tcl small.tcl \
        "inverter_l_um            0.25" "inverter_l_um            {0.13 0.25}"] \
        --dir [tables_variant garbled_rppd $table [string map {1,8,2313.63 1,8,2313.6x} $text]] -j 1
} -match glob -result "1 unchanged\nwoosize size: */garbled_rppd/rppd_wcs_m40c.rppd.csv:*: not a finite number '2313.6x'"

# ---- direction --------------------------------------------------------------------

test size-direction-bandwidth "a higher bandwidth target at the slow-cold corner gives inv1 more fingers, in either order of the runs" -body {
    set low [file join $cases bandwidth.tcl]
    set high [targets_variant bandwidth_high.tcl bandwidth.tcl \
        "bw_every_setting {min 0.4}" "bw_every_setting {min 0.55}"]
    both_orders $low $high {apply {{sizes} {dict get $sizes inv1_n ng}}}
} -result {more more}

test size-direction-high-gain "a lower high-gain setting gives R_G0 fewer units, in either order of the runs" -body {
    set high [file join $cases bandwidth.tcl]
    set low [targets_variant high_gain_58.5.tcl bandwidth.tcl \
        "settings_dbohm {62.5 55 53.5}" "settings_dbohm {58.5 55 53.5}"]
    both_orders $high $low {apply {{sizes} {dict get $sizes rg0 units}}}
} -result {fewer fewer}

# VCORE at tt of a run's rail report.
proc tt_core_v {stdout} {
    if {![regexp -line {^tt +([0-9.]+) } $stdout -> core_v]} {
        error "the run printed no VCORE at tt"
    }
    return $core_v
}

test size-direction-reference "a lower reference current gives a lower VCORE at tt, in either order of the runs" -body {
    set targets [::size::read_targets [file join $cases small.tcl]]
    set paths {}
    foreach margin {1.2 1.06} {
        dict set targets choices rail reference_gm_margin $margin
        lappend paths [targets_file reference_$margin.tcl $targets]
    }
    set relations {}
    foreach order [list $paths [lreverse $paths]] {
        set values {}
        foreach path $order {
            dict set values $path [tt_core_v [lindex [fresh_run $path] 1]]
        }
        lappend relations [relation [dict get $values [lindex $paths 0]] [dict get $values [lindex $paths 1]]]
    }
    set relations
} -result {fewer fewer}

# ---- a target just out of reach ---------------------------------------------------

# The small run's least bandwidth over its corners, as judged, and a
# targets file that holds its chosen sizes with the bandwidth row's limit
# at that bandwidth times factor.
proc bandwidth_case {name factor} {
    lassign [small_run] out stdout
    set lines [split $stdout \n]
    set corners [lrange [lsearch -inline -regexp $lines {^row\s}] 1 end]
    set values [lrange [lsearch -inline -regexp $lines {^bw_every_setting\s}] 1 end]
    if {[llength $corners] == 0 || [llength $values] != [llength $corners]} {
        error "the small run printed no bandwidth row by corner"
    }
    set least_corner ""
    foreach corner $corners value $values {
        if {$least_corner eq "" || $value < $least_ghz} {
            set least_corner $corner
            set least_ghz $value
        }
    }
    if {![regexp -line {^chosen: L (\S+) um, inv1 (\d+), load1 \d+, inv3 \d+, load3 \d+, R_LF/R_GF ([^,]+),} $stdout \
            -> l_um inv1_fingers ratio]} {
        error "the small run printed no chosen line"
    }

    set targets [::size::read_targets [file join $::cases small.tcl]]
    set scale [lindex [dict get $targets choices allowances bw_min_ghz] 0]
    dict set targets rows bw_every_setting [list min [expr {$least_ghz * $scale * $factor}]]
    dict set targets choices inverter_l_um $l_um
    dict set targets choices inv1_fingers $inv1_fingers
    dict set targets choices r_lf_over_r_gf $ratio
    return [list $least_corner [targets_file $name $targets] [sizes_of $out]]
}

# The corners of every missed line of a row.
proc missed_corners {stdout row} {
    return [lmap {- corner} [regexp -all -inline -line "^missed: $row at (\[^,\]+)," $stdout] {set corner}]
}

test size-reach-above "a bandwidth limit 0.1 % above the chosen sizes' is missed at the corner of least bandwidth" -body {
    lassign [bandwidth_case above.tcl 1.001] least_corner targets sizes
    lassign [fresh_run $targets] out stdout
    list [expr {[missed_corners $stdout bw_every_setting] eq [list $least_corner]}] \
        [expr {[sizes_of $out] eq $sizes}]
} -result {1 1}

test size-reach-below "a bandwidth limit 0.1 % below the chosen sizes' is met at every corner" -body {
    lassign [bandwidth_case below.tcl 0.999] least_corner targets sizes
    lassign [fresh_run $targets] out stdout
    list [missed_corners $stdout bw_every_setting] [expr {[sizes_of $out] eq $sizes}]
} -result {{} 1}

# ---- worst picks ------------------------------------------------------------------

# Three settings from high gain to low, each extreme at a setting of its own.
set per_setting {
    {tz_dbohm 62.5 bw_3db_ghz 0.75 peaking_db 0.5  noise_500m_parthz 9.0}
    {tz_dbohm 58.5 bw_3db_ghz 1.0  peaking_db 0.25 noise_500m_parthz 11.0}
    {tz_dbohm 53.5 bw_3db_ghz 1.5  peaking_db 1.5  noise_500m_parthz 10.0}
}

proc row_figures {figures} {
    return [lmap name {tz_high_dbohm tz_low_dbohm bw_min_ghz bw_ratio peaking_max_db in_500meg_max_parthz} {
        dict get $figures $name
    }]
}

test size-corner-figures "a corner's rows take the least bandwidth, the greatest peaking and noise, and Z_T at each end" -body {
    list [row_figures [::size::corner_figures $per_setting]] \
        [row_figures [::size::corner_figures [lreverse $per_setting]]]
} -result {{62.5 53.5 0.75 2.0 1.5 11.0} {53.5 62.5 0.75 2.0 1.5 11.0}}

test size-worst-entry "the worst entry is the one of least margin" -body {
    set entries {
        {bw_every_setting tt 0.9 0.873 0.09}
        {peaking ss_1v08_125 1.0 2.1 -0.05}
        {noise_500m tt 10.0 11.6 0.03}
    }
    list [lindex [::size::worst_entry $entries] 0] [lindex [::size::worst_entry [lreverse $entries]] 0] \
        [lindex [::size::worst_entry [lrange $entries 1 end]] 0] \
        [lindex [::size::worst_entry [lreverse [lrange $entries 1 end]]] 0]
} -result {peaking peaking peaking peaking}

# ---- the objective ------------------------------------------------------------

# A candidate named name whose corner tt reads the given row figures
# (tz_high_dbohm, tz_low_dbohm, bw_min_ghz, bw_ratio, peaking_max_db,
# in_500meg_max_parthz) with no allowance, and draws cost_ma.
proc judged_candidate {name figures cost_ma} {
    set targets [::size::read_targets [file join $::cases small.tcl]]
    dict for {figure allowance} [dict get $targets choices allowances] {
        dict set targets choices allowances $figure {1 0}
    }
    set full [dict create tz_high_dbohm 62.5 tz_low_dbohm 53.5 bw_min_ghz 0.9 bw_ratio 1.1 \
        peaking_max_db 1.0 in_500meg_max_parthz 10.0]
    set entries [::size::judge $targets [dict create tt [dict merge $full $figures]]]
    return [dict create name $name entries $entries worst [::size::worst_entry $entries] cost [expr {$cost_ma / 1e3}]]
}

# The name of the best of two candidates, in both orders.
proc best_both {a b} {
    return [list [dict get [::size::best [list $a $b]] name] [dict get [::size::best [list $b $a]] name]]
}

test size-objective-rows-met "a candidate that meets peaking beats one that meets more rows but peaks 2.1 dB" -body {
    best_both [judged_candidate five_rows {peaking_max_db 2.1} 2.0] \
        [judged_candidate four_rows {bw_min_ghz 0.7 in_500meg_max_parthz 12.5} 2.0]
} -result {four_rows four_rows}

test size-objective-spread "a bandwidth miss spread over peaking loses to a larger miss with peaking met" -body {
    best_both [judged_candidate spread {bw_min_ghz 0.76 peaking_max_db 2.1} 2.0] \
        [judged_candidate flat {bw_min_ghz 0.74 peaking_max_db 2.0} 2.0]
} -result {flat flat}

test size-objective-peaking "0.82 GHz with 2.5 dB of peaking loses to 0.78 GHz with peaking met" -body {
    best_both [judged_candidate peaked {bw_min_ghz 0.82 peaking_max_db 2.5} 2.0] \
        [judged_candidate met {bw_min_ghz 0.78 peaking_max_db 1.9} 2.0]
} -result {met met}

test size-objective-ratio-range "bw_ratio 1.30 weighs 20 % of its range, more than a bandwidth 15 % short" -body {
    set ratio [judged_candidate ratio {bw_ratio 1.30 bw_min_ghz 0.72} 2.0]
    set bandwidth [judged_candidate bandwidth {bw_ratio 1.26 bw_min_ghz 0.68} 2.0]
    list [format %.3f [::size::shortfall $ratio {}]] [format %.3f [::size::shortfall $bandwidth {}]] \
        {*}[best_both $ratio $bandwidth]
} -result {0.200 0.150 bandwidth bandwidth}

test size-objective-current "of two candidates that meet every row, the one of less current wins" -body {
    best_both [judged_candidate wide {bw_min_ghz 1.2} 3.0] [judged_candidate cheap {} 2.0]
} -result {cheap cheap}

test size-objective-nearer "of two candidates that miss the bandwidth alone, the nearer wins" -body {
    best_both [judged_candidate far {bw_min_ghz 0.6} 1.0] [judged_candidate near {bw_min_ghz 0.76} 2.0]
} -result {near near}

test size-objective-constraints "rows become constraints in order, each where some candidate meets it with those before: noise is met only where bw_ratio is not" -body {
    set candidates [list [judged_candidate a {peaking_max_db 2.1 bw_min_ghz 0.7} 1.0] \
        [judged_candidate b {bw_ratio 1.3 in_500meg_max_parthz 11} 1.0] \
        [judged_candidate c {in_500meg_max_parthz 13 bw_min_ghz 0.85} 1.0]]
    list [::size::constraints $candidates] [::size::constraints [lreverse $candidates]]
} -result {{tz_high_gain tz_low_gain peaking bw_ratio bw_every_setting} {tz_high_gain tz_low_gain peaking bw_ratio bw_every_setting}}

test size-objective-unreachable "a candidate that reaches no setting is never chosen" -body {
    set reached [judged_candidate reached {peaking_max_db 5.8} 3.0]
    set unreachable [dict create name unreachable unreachable "no R_G0 up to 16 units"]
    list [dict get [::size::best [list $unreachable $reached]] name] \
        [dict get [::size::best [list $reached $unreachable]] name] [::size::best [list $unreachable]]
} -result {reached reached {}}

test size-describe "a candidate's line gives its worst row, room in percent and current in mA" -body {
    set candidate [dict merge [judged_candidate line {bw_min_ghz 0.7} 2.13] \
        [dict create l_um 0.18 inv1_fingers 16 load1_fingers 4 stage3_over_stage1 1.0 inv3_fingers 16 \
            load3_fingers 20 r_lf_over_r_gf 0.75 reference_gm_margin 1.06 \
            sizes {rg0 {units 4} mgf {ng 12}}]]
    ::size::describe $candidate
} -result {L 0.18 um, inv1 16, load1 4, inv3 16, load3 20, R_LF/R_GF 0.75, reference 1.06, R_G0 4 units, M_GF 12 fingers: worst bw_every_setting at tt, 0.7 (judged 0.7), room -12.5 %, 2.13 mA}

test size-judged "a judged figure is the reading times the scale plus the offset" -body {
    list [::size::judged 3.0 {2.0 0.5}] [::size::judged 3.0 {0.5 2.0}] [::size::judged 0.5 {1.0 0.25}]
} -result {6.5 3.5 0.75}

test size-room "a min row's room grows with the figure and a max row's falls, each over its range" -body {
    list [::size::room {min 4.0} 4.0 5.0] [::size::room {min 4.0} 4.0 3.0] \
        [::size::room {max 4.0} 4.0 3.0] [::size::room {max 4.0} 4.0 5.0] \
        [format %.6f [::size::room {max 1.25} 0.25 1.30]]
} -result {0.25 -0.25 0.25 -0.25 -0.200000}

test size-row-range "each row's range: its limit, bw_ratio's excess over one, the gain rows' span" -body {
    set rows [dict get [::size::read_targets [file join $cases small.tcl]] rows]
    lmap row {tz_high_gain tz_low_gain bw_every_setting bw_ratio peaking noise_500m} {
        format %.4g [::size::row_range $rows $row]
    }
} -result {8 8 0.8 0.25 2 12}

# ---- outputs ----------------------------------------------------------------------

test size-netlist "every netlist written is the emitted netlist of the sizes file beside it" -body {
    small_run
    set differ {}
    foreach out $written {
        if {[read_text [file join $out tia.spice]] ne [::emit::netlist [sizes_of $out]]} {
            lappend differ $out
        }
    }
    list [expr {[llength $written] > 0}] $differ
} -result {1 {}}

# The W3 = W1 + W2 faults of a sizes dict: inv2 as wide and with as many
# fingers as inv1 and load1 together, and stage 3 the pair of inv1 and inv2
# scaled by one ratio (load3 over inv3 as inv2 over inv1).
proc w3_faults {sizes} {
    set faults {}
    foreach polarity {n p} {
        foreach stem {inv1 load1 inv2 inv3 load3} {
            set $stem [dict get $sizes ${stem}_$polarity]
        }
        if {[dict get $inv2 ng] != [dict get $inv1 ng] + [dict get $load1 ng]} {
            lappend faults "inv2_$polarity ng"
        }
        if {abs([dict get $inv2 w] - [dict get $inv1 w] - [dict get $load1 w]) > 1e-9} {
            lappend faults "inv2_$polarity w"
        }
        if {[dict get $load3 ng] * [dict get $inv1 ng] != [dict get $inv3 ng] * [dict get $inv2 ng]} {
            lappend faults "load3_$polarity ng"
        }
        if {abs([dict get $load3 w] * [dict get $inv1 w] - [dict get $inv3 w] * [dict get $inv2 w]) > 1e-6} {
            lappend faults "load3_$polarity w"
        }
    }
    return $faults
}

test size-w3 "W3 = W1 + W2 holds in every sizes file written and in design/tia.sizes.tcl" -body {
    small_run
    set faults {}
    foreach path [concat [lmap out $written {file join $out tia.sizes.tcl}] \
            [list [file join $root design tia.sizes.tcl]]] {
        foreach fault [w3_faults [::tia::read_sizes $path]] {
            lappend faults "$path: $fault"
        }
    }
    list [expr {[llength $written] > 0}] $faults
} -result {1 {}}

# ---- the design's targets ---------------------------------------------------------

# The [[corner]] and [[spec]] tables of a flat TOML file, as a list of
# {kind dict}. Any line that is not a comment, a table header or a
# key = value pair is an error.
proc toml_tables {path} {
    set tables {}
    set kind top
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(corner|spec)\]\]$} $line -> next]} {
            lappend tables $kind $current
            set kind $next
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: unparsed line: $line"
        }
        if {[regexp {^"([^"\\]*)"$} $value -> text]} {
            set value $text
        } elseif {[string is double -strict $value] || $value in {true false}} {
        } elseif {![regexp {^\[.*\]$|^\{.*\}$} $value]} {
            error "$path:$number: unparsed value: $line"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key given twice"
        }
        dict set current $key $value
    }
    lappend tables $kind $current
    return $tables
}

proc numbers_differ {a b} {
    return [expr {![string is double -strict $a] || ![string is double -strict $b] || $a != $b}]
}

test size-targets-spec "the rows and corners of design/tia.targets.tcl are those of the locked specification" -body {
    set targets [::size::read_targets [file join $root design tia.targets.tcl]]
    set rows [dict get $targets rows]
    set corners [dict get $targets corners]
    set differ {}
    set spec_rows {}
    set spec_corners {}
    foreach {kind table} [toml_tables [file join $root signoff tia.limits.toml]] {
        if {$kind eq "spec"} {
            if {[dict exists $table samples] || ([dict exists $table stretch] && [dict get $table stretch])} {
                continue
            }
            set name [dict get $table name]
            lappend spec_rows $name
            set senses {}
            foreach sense {min max} {
                if {[dict exists $table $sense]} {
                    lappend senses $sense
                }
            }
            if {[llength $senses] != 1} {
                lappend differ "row $name: the specification gives [llength $senses] of min and max"
                continue
            }
            set sense [lindex $senses 0]
            if {![dict exists $rows $name]} {
                lappend differ "row $name: not in the targets"
            } elseif {[lindex [dict get $rows $name] 0] ne $sense
                    || [numbers_differ [lindex [dict get $rows $name] 1] [dict get $table $sense]]} {
                lappend differ "row $name: targets {[dict get $rows $name]}, specification {$sense [dict get $table $sense]}"
            }
        } elseif {$kind eq "corner"} {
            set name [dict get $table name]
            lappend spec_corners $name
            if {![dict exists $corners $name]} {
                lappend differ "corner $name: not in the targets"
                continue
            }
            set corner [dict get $corners $name]
            set res [expr {[dict exists $table res] ? [dict get $table res] : "typ"}]
            if {[dict get $corner process] ne [dict get $table process]
                    || [numbers_differ [dict get $corner vdd_v] [dict get $table vdd]]
                    || [numbers_differ [dict get $corner temp_c] [dict get $table temp]]
                    || [dict get $corner res] ne $res} {
                lappend differ "corner $name: targets {$corner}, specification {$table}"
            }
        }
    }
    foreach name [dict keys $rows] {
        if {$name ni $spec_rows} {
            lappend differ "row $name: not a binding row of the specification"
        }
    }
    foreach name [dict keys $corners] {
        if {$name ni $spec_corners} {
            lappend differ "corner $name: not a corner of the specification"
        }
    }
    list [llength $spec_rows] [llength $spec_corners] $differ
} -result {6 7 {}}

test size-spec-figures "each row is judged on the figure that the specification names" -body {
    set differ {}
    foreach {kind table} [toml_tables [file join $root signoff tia.limits.toml]] {
        if {$kind ne "spec" || ![dict exists $::size::row_figures [dict get $table name]]} {
            continue
        }
        set figure [lindex [split [dict get $table figure] .] end]
        if {[dict get $::size::row_figures [dict get $table name]] ne $figure} {
            lappend differ "[dict get $table name]: [dict get $::size::row_figures [dict get $table name]], not $figure"
        }
    }
    set differ
} -result {}

# The search's R_G0 and M_GF are the least that reach: one unit or finger
# fewer leaves a setting out of range at some corner.
proc least_case {} {
    set targets [::size::read_targets [file join $::cases small.tcl]]
    set choices [dict get $targets choices]
    set sizes [dict merge [::size::inverter_sizes $choices 0.25 8 4 8 12] [::size::feedback_sizes $choices 1 1 1 1]]
    set contexts [::size::contexts $::tables_dir $sizes [dict get $targets corners]]
    return [list $targets $choices $contexts]
}

proc reached_high {contexts choices units ratio high_dbohm} {
    set trial [::size::feedback_sizes $choices 1 1 $units [::size::whole_times $units $ratio]]
    dict for {name context} $contexts {
        set sizes [dict merge [dict get $context sizes] $trial]
        set v_c_v [expr {$::tia::vc_margin_v + [dict get $choices vc_margin_v]}]
        if {[::tia::tz_dbohm_at [dict replace $context sizes $sizes] $v_c_v] <= $high_dbohm} {
            return 0
        }
    }
    return 1
}

proc reached_low {contexts choices gf lf rg rl low_dbohm} {
    set trial [::size::feedback_sizes $choices $gf $lf $rg $rl]
    dict for {name context} $contexts {
        set sizes [dict merge [dict get $context sizes] $trial]
        set v_c_v [expr {[dict get $context vdd_v] - $::tia::vc_margin_v - [dict get $choices vc_margin_v]}]
        if {[::tia::tz_dbohm_at [dict replace $context sizes $sizes] $v_c_v] >= $low_dbohm} {
            return 0
        }
    }
    return 1
}

test size-least-r-g0 "R_G0 is the least number of units that keeps the high-gain setting in range" -body {
    lassign [least_case] targets choices contexts
    set ::tia::photodiode_f [dict get $targets photodiode_f]
    set ::tia::load_f [dict get $targets load_f]
    lassign [::size::least_r_g0_units $contexts $choices 1.0 62.5] units
    list [reached_high $contexts $choices $units 1.0 62.5] \
        [reached_high $contexts $choices [expr {$units - 1}] 1.0 62.5]
} -result {1 0}

test size-least-r-g0-margin "a V_C margin of 0.7 V, where M_GF conducts, needs more R_G0 units than one of 0.05 V, the least that keep the high-gain setting at VC_MIN + 0.7 V" -body {
    lassign [least_case] targets choices contexts
    set ::tia::photodiode_f [dict get $targets photodiode_f]
    set ::tia::load_f [dict get $targets load_f]
    lassign [::size::least_r_g0_units $contexts $choices 1.0 63.0] narrow_units
    dict set choices vc_margin_v 0.7
    lassign [::size::least_r_g0_units $contexts $choices 1.0 63.0] units
    list [relation $narrow_units $units] [reached_high $contexts $choices $units 1.0 63.0] \
        [reached_high $contexts $choices [expr {$units - 1}] 1.0 63.0]
} -result {more 1 0}

test size-least-feedback "M_GF is the least number of fingers that reaches the low-gain setting" -body {
    lassign [least_case] targets choices contexts
    lassign [::size::least_feedback_fingers $contexts $choices 4 4 53.5] gf lf
    list [expr {$gf == $lf}] [reached_low $contexts $choices $gf $lf 4 4 53.5] \
        [reached_low $contexts $choices [expr {$gf - 1}] [expr {$lf - 1}] 4 4 53.5]
} -result {1 1 0}

test size-design-header "design/tia.sizes.tcl begins with the header that woosize size writes" -body {
    set path [file join $root design tia.sizes.tcl]
    set header [lrange [split [::size::sizes_text [::tia::read_sizes $path] design/tia.targets.tcl] \n] 0 3]
    expr {[lrange [split [read_text $path] \n] 0 3] eq $header ? "generated" : [lindex [split [read_text $path] \n] 0]}
} -result generated

file delete -force $scratch
cleanupTests
