# Device tables of woosize, one CSV file a device, corner, temperature,
# length and finger width, and one a resistor, res corner and temperature.
# A query interpolates linearly and never extrapolates, and a damaged table
# stops the caller with a clear message.

package require Tcl 8.6

namespace eval ::tables {
    variable kit ihp-sg13g2
    variable cache
    array set cache {}
    # the lengths each folder's index lists, by folder and table conditions
    variable lengths_cache
    array set lengths_cache {}
    # resistor tables by folder, device, res corner and temperature
    variable resistor_cache
    array set resistor_cache {}

    # axes from the outer to the inner loop of the sweep, then the figures
    variable layout {
        mos {
            axes {vsb_v vds_v vgs_v}
            values {id_per_w_a_per_um gm_over_id_per_v gm_over_gds
                    gm_per_w_s_per_um gds_per_w_s_per_um cgg_per_w_f_per_um
                    cgd_per_w_f_per_um cdd_per_w_f_per_um cgg_per_device_f
                    cgd_per_device_f cdd_per_device_f cdd_odd_extra_f ft_hz vt_v}
        }
        triode {
            axes {vsb_v vgs_v}
            values {id_per_w_a_per_um r_on_w_ohm_um vt_v}
        }
        rppd {
            axes {l_um w_um}
            values {r_ohm}
        }
        rhigh {
            axes {l_um w_um}
            values {r_ohm}
        }
    }
    # the resistor kinds, each a device of the kit's own name
    variable resistors {rppd rhigh}
    # every table's header holds these, the MOS tables the device's size too
    variable header_keys {kit kind device corner temp_c rows}
    variable size_keys {
        mos {l_um finger_width_um fingers}
        triode {l_um finger_width_um fingers}
        rppd {}
        rhigh {}
    }
    variable title "# woosize table"
    # grid values that differ by less than this are one point
    variable tolerance 1e-9
}

proc ::tables::number_token {value} {
    return [format %g $value]
}

proc ::tables::temp_token {temp_c} {
    set text [number_token $temp_c]
    if {[string index $text 0] eq "-"} {
        set text m[string range $text 1 end]
    }
    return ${text}c
}

proc ::tables::file_name {kind device corner temp_c l_um finger_width_um} {
    return "${device}_${corner}_[temp_token $temp_c]_l[number_token $l_um]_fw[number_token $finger_width_um].$kind.csv"
}

# A resistor's table holds every width and length of one res corner and
# temperature.
proc ::tables::resistor_file_name {device res_corner temp_c} {
    return "${device}_${res_corner}_[temp_token $temp_c].$device.csv"
}

# Header keys of a kind, in the order they are written
proc ::tables::kind_header_keys {kind} {
    variable header_keys
    variable size_keys
    return [linsert [concat [lrange $header_keys 0 end-1] [dict get $size_keys $kind]] end rows]
}

# The CSV header line of a kind: the axes, inner first, then the figures.
proc ::tables::column_names {kind} {
    variable layout
    if {![dict exists $layout $kind]} {
        error "unknown table kind '$kind' ([join [dict keys $layout] { | }])"
    }
    set axes [dict get $layout $kind axes]
    return [concat [lreverse $axes] [dict get $layout $kind values]]
}

# Writes a table. Each line holds the columns of column_names, comma-separated.
proc ::tables::write {path header lines} {
    variable title
    set kind [dict get $header kind]
    set names [column_names $kind]
    set chan [open $path w]
    puts $chan "$title, written by `woosize characterise` (woosize/lib/characterise.tcl); build output, never edited"
    dict set header rows [llength $lines]
    foreach key [kind_header_keys $kind] {
        puts $chan "# $key = [dict get $header $key]"
    }
    puts $chan [join $names ,]
    puts $chan [join $lines \n]
    close $chan
}

# ---- reading ----------------------------------------------------------------

proc ::tables::read_table {path} {
    variable cache
    variable kit
    variable title
    variable header_keys
    variable layout
    variable tolerance
    if {[info exists cache($path)]} {
        return $cache($path)
    }
    if {![file isfile $path]} {
        error "$path: missing table (run make tables)"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    # every table ends its last row with a newline, so one cut short does not
    if {[string index $text end] ne "\n"} {
        error "$path: truncated table, its last line has no end"
    }
    set lines [split [string trimright $text \n] \n]
    if {![string match "$title*" [lindex $lines 0]]} {
        error "$path: not a woosize table (its first line is not '$title, ...')"
    }

    # header
    set header {}
    set line_no 1
    foreach line [lrange $lines 1 end] {
        incr line_no
        if {![string match "#*" $line]} {
            break
        }
        if {![regexp {^# (\w+) = (\S.*)$} $line -> key value]} {
            error "$path:$line_no: garbled header line '$line'"
        }
        dict set header $key $value
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "$path: header has no '$key'"
        }
    }
    if {[dict get $header kit] ne $kit} {
        error "$path: a table of kit '[dict get $header kit]', not of $kit"
    }
    set kind [dict get $header kind]
    if {![dict exists $layout $kind]} {
        error "$path: unknown table kind '$kind'"
    }
    foreach key [kind_header_keys $kind] {
        if {![dict exists $header $key]} {
            error "$path: header has no '$key'"
        }
    }
    set expected_rows [dict get $header rows]
    if {![string is integer -strict $expected_rows] || $expected_rows < 1} {
        error "$path: header rows '$expected_rows' is not a count"
    }

    # columns
    set names [column_names $kind]
    set column_line [lindex $lines [expr {$line_no - 1}]]
    if {[string match "#*" $column_line]} {
        error "$path: truncated table, it ends after its header"
    }
    if {$column_line ne [join $names ,]} {
        error "$path:$line_no: columns '$column_line', expected '[join $names ,]'"
    }
    set width [llength $names]

    # rows
    set rows {}
    foreach line [lrange $lines $line_no end] {
        incr line_no
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "$path:$line_no: $width fields expected, got [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path:$line_no: not a finite number '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $expected_rows} {
        error "$path: truncated table, [llength $rows] rows of the $expected_rows its header names"
    }

    # axes: the distinct values of each axis column, and the full grid in order
    set axes [dict get $layout $kind axes]
    set axis_count [llength $axes]
    set axis_values {}
    foreach axis $axes {
        set column [lsearch -exact $names $axis]
        set values [lsort -real -unique [lmap row $rows {lindex $row $column}]]
        dict set axis_values $axis $values
    }
    set size 1
    foreach axis $axes {
        set size [expr {$size * [llength [dict get $axis_values $axis]]}]
    }
    if {$size != [llength $rows]} {
        error "$path: the rows do not fill the grid ([llength $rows] rows, $size grid points)"
    }
    set index 0
    foreach row $rows {
        set rest $index
        for {set a [expr {$axis_count - 1}]} {$a >= 0} {incr a -1} {
            set axis [lindex $axes $a]
            set values [dict get $axis_values $axis]
            set n [llength $values]
            set expected [lindex $values [expr {$rest % $n}]]
            set rest [expr {$rest / $n}]
            set got [lindex $row [lsearch -exact $names $axis]]
            if {abs($got - $expected) > $tolerance} {
                error "$path: row [expr {$index + 1}] is out of the grid's order ($axis = $got, expected $expected)"
            }
        }
        incr index
    }

    set table [dict create path $path header $header kind $kind names $names \
        axes $axes axis_values $axis_values rows $rows]
    set cache($path) $table
    return $table
}

# Index i and weight t of x between grid points i and i+1 of a sorted axis.
proc ::tables::bracket {values x axis path} {
    variable tolerance
    if {![string is double -strict $x] || $x != $x} {
        error "$path: $axis = '$x' is not a number"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        error "$path: $axis = $x is outside the table's $first to $last (no extrapolation)"
    }
    set n [llength $values]
    if {$n == 1} {
        return [list 0 0.0]
    }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x < [lindex $values [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $values $i]
    set high [lindex $values [expr {$i + 1}]]
    set t [expr {($x - $low) / double($high - $low)}]
    return [list $i [expr {min(1.0, max(0.0, $t))}]]
}

# Every figure of one table at a point (a dict of its axes), multilinear.
proc ::tables::interpolate {table point} {
    set path [dict get $table path]
    set axes [dict get $table axes]
    set names [dict get $table names]
    set rows [dict get $table rows]
    set kind [dict get $table kind]
    variable layout
    set value_names [dict get $layout $kind values]
    set value_columns [lmap name $value_names {lsearch -exact $names $name}]

    set brackets {}
    set sizes {}
    foreach axis $axes {
        if {![dict exists $point $axis]} {
            error "$path: the query gives no $axis"
        }
        set values [dict get $table axis_values $axis]
        lappend brackets [bracket $values [dict get $point $axis] $axis $path]
        lappend sizes [llength $values]
    }

    set sums [lrepeat [llength $value_names] 0.0]
    set corner_count [expr {1 << [llength $axes]}]
    for {set c 0} {$c < $corner_count} {incr c} {
        set weight 1.0
        set index 0
        set a 0
        foreach b $brackets n $sizes {
            lassign $b i t
            set up [expr {($c >> $a) & 1}]
            if {$up && $n == 1} {
                set weight 0.0
                set up 0
            }
            set weight [expr {$weight * ($up ? $t : 1.0 - $t)}]
            set index [expr {$index * $n + $i + $up}]
            incr a
        }
        if {$weight == 0.0} {
            continue
        }
        set row [lindex $rows $index]
        set k 0
        foreach column $value_columns {
            lset sums $k [expr {[lindex $sums $k] + $weight * [lindex $row $column]}]
            incr k
        }
    }
    set result {}
    foreach name $value_names value $sums {
        dict set result $name $value
    }
    return $result
}

# Lengths that dir holds tables of, for one device, corner, temperature and
# finger width, in increasing order. They come from the folder's index.txt,
# and a table that the index lists must be there: a missing one would
# otherwise be bridged by its neighbours without a word.
proc ::tables::lengths {dir kind device corner temp_c finger_width_um} {
    variable lengths_cache
    set key [list $dir $kind $device $corner $temp_c $finger_width_um]
    if {[info exists lengths_cache($key)]} {
        return $lengths_cache($key)
    }
    set index_path [file join $dir index.txt]
    set names [index_names $dir]
    set pattern "${device}_${corner}_[temp_token $temp_c]_l*_fw[number_token $finger_width_um].$kind.csv"
    set lengths {}
    foreach name $names {
        if {![string match $pattern $name]} {
            continue
        }
        if {![regexp {_l([0-9.eE+-]+)_fw} $name -> l_um] || ![string is double -strict $l_um]} {
            error "$index_path: garbled table name '$name'"
        }
        if {![file isfile [file join $dir $name]]} {
            error "$dir: $name is listed in index.txt but missing (run make tables)"
        }
        lappend lengths $l_um
    }
    set lengths_cache($key) [lsort -real -unique $lengths]
    return $lengths_cache($key)
}

# The table names of a folder's index.txt, whose first line is a comment
proc ::tables::index_names {dir} {
    set index_path [file join $dir index.txt]
    if {![file isfile $index_path]} {
        error "$dir: no index.txt (run make tables)"
    }
    set chan [open $index_path r]
    set names [lrange [split [string trim [read $chan]] \n] 1 end]
    close $chan
    return $names
}

# Every figure at a point, interpolated linearly in L between the two
# tables that bracket it. Temperature, corner and finger width must be
# points of the grid.
proc ::tables::query {dir kind device corner temp_c l_um finger_width_um point} {
    if {![file isdirectory $dir]} {
        error "$dir: no table folder (run make tables)"
    }
    set lengths [lengths $dir $kind $device $corner $temp_c $finger_width_um]
    if {$lengths eq {}} {
        set what "$kind table of $device at $corner, $temp_c C, finger width $finger_width_um um"
        set near [glob -nocomplain -directory $dir -tails "${device}_*.$kind.csv"]
        if {$near eq {}} {
            error "$dir: no $what, and no $kind table of $device at all"
        }
        error "$dir: no $what ([llength $near] other $kind tables of $device are there)"
    }
    lassign [bracket $lengths $l_um L_um "$dir ($device $corner $temp_c C)"] i t
    set l_low [lindex $lengths $i]
    set low [check_and_interpolate $dir $kind $device $corner $temp_c $l_low $finger_width_um $point]
    if {$t == 0.0 || [llength $lengths] == 1} {
        return $low
    }
    set l_high [lindex $lengths [expr {$i + 1}]]
    set high [check_and_interpolate $dir $kind $device $corner $temp_c $l_high $finger_width_um $point]
    set result {}
    dict for {name value} $low {
        dict set result $name [expr {(1.0 - $t) * $value + $t * [dict get $high $name]}]
    }
    return $result
}

# Reads the one table of these conditions, holds its header to them, and
# interpolates it at the point.
proc ::tables::check_and_interpolate {dir kind device corner temp_c l_um finger_width_um point} {
    variable tolerance
    set path [file join $dir [file_name $kind $device $corner $temp_c $l_um $finger_width_um]]
    set table [read_table $path]
    set header [dict get $table header]
    foreach {key want} [list kind $kind device $device corner $corner] {
        if {[dict get $header $key] ne $want} {
            error "$path: header says $key = [dict get $header $key], its name says $want"
        }
    }
    foreach {key want} [list temp_c $temp_c l_um $l_um finger_width_um $finger_width_um] {
        set got [dict get $header $key]
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            error "$path: header says $key = $got, its name says $want"
        }
    }
    return [interpolate $table $point]
}

# R in Ohm of one rppd resistor of width w_um, length l_um and b bends at a
# res corner (typ, bcs or wcs) and temperature.
proc ::tables::rppd_ohm {dir res_corner temp_c w_um l_um b} {
    return [resistor_ohm $dir rppd $res_corner $temp_c $w_um $l_um $b]
}

# R in Ohm of one resistor of the kit (rppd or rhigh). The width must be one
# of the table, the length is interpolated linearly between its lengths,
# which is exact for the kit's models at b = 0 (R is the sheet part, linear
# in l, plus the heads).
proc ::tables::resistor_ohm {dir device res_corner temp_c w_um l_um b} {
    variable tolerance
    variable resistors
    if {$device ni $resistors} {
        error "resistor '$device' is not one of [join $resistors {, }]"
    }
    foreach {name value} [list temp_c $temp_c w_um $w_um l_um $l_um b $b] {
        if {![string is double -strict $value] || $value != $value} {
            error "$device: $name = '$value' is not a number"
        }
    }
    if {$b != 0} {
        error "$device: b = $b, but only b = 0 is tabled"
    }
    set table [resistor_table $dir $device $res_corner $temp_c]
    set path [dict get $table path]
    set widths [dict get $table axis_values w_um]
    set width ""
    foreach table_w $widths {
        if {abs($table_w - $w_um) <= $tolerance} {
            set width $table_w
        }
    }
    if {$width eq ""} {
        error "$path: w_um = $w_um is not a width of the table ([join $widths {, }])"
    }
    return [dict get [interpolate $table [list l_um $l_um w_um $width]] r_ohm]
}

# The lengths of a resistor's table, in increasing order.
proc ::tables::resistor_lengths {dir device res_corner temp_c} {
    return [dict get [resistor_table $dir $device $res_corner $temp_c] axis_values l_um]
}

# The table of a resistor at one res corner and temperature, held to its
# name and to the folder's index.
proc ::tables::resistor_table {dir device res_corner temp_c} {
    variable resistor_cache
    set key [list $dir $device $res_corner $temp_c]
    if {![info exists resistor_cache($key)]} {
        set resistor_cache($key) [find_resistor_table $dir $device $res_corner $temp_c]
    }
    return $resistor_cache($key)
}

proc ::tables::find_resistor_table {dir device res_corner temp_c} {
    variable tolerance
    if {![file isdirectory $dir]} {
        error "$dir: no table folder (run make tables)"
    }

    # the table of this res corner and temperature, from the index
    set name [resistor_file_name $device $res_corner $temp_c]
    set listed_names [index_names $dir]
    set there {}
    foreach listed $listed_names {
        if {[regexp "^${device}_(\[^_\]+)_(m?)(\[0-9.\]+)c\\.${device}\\.csv\$" $listed -> corner sign temp]} {
            lappend there "$corner [expr {$sign eq "m" ? "-" : ""}]$temp C"
        }
    }
    if {$name ni $listed_names} {
        if {$there eq {}} {
            error "$dir: no $device table of res corner $res_corner at $temp_c C, and no $device table at all"
        }
        error "$dir: no $device table of res corner $res_corner at $temp_c C (the folder has [join $there {, }])"
    }
    set path [file join $dir $name]
    if {![file isfile $path]} {
        error "$dir: $name is listed in index.txt but missing (run make tables)"
    }
    set table [read_table $path]

    # header against the name
    set header [dict get $table header]
    foreach {key want} [list kind $device device $device corner $res_corner] {
        if {[dict get $header $key] ne $want} {
            error "$path: header says $key = [dict get $header $key], its name says $want"
        }
    }
    set got [dict get $header temp_c]
    if {![string is double -strict $got] || abs($got - $temp_c) > $tolerance} {
        error "$path: header says temp_c = $got, its name says $temp_c"
    }
    return $table
}

# Least and greatest grid value of an axis, from the table of the greatest
# length at or below l_um (every length of a grid shares its axes).
proc ::tables::axis_range {dir kind device corner temp_c l_um finger_width_um axis} {
    set lengths [lengths $dir $kind $device $corner $temp_c $finger_width_um]
    if {$lengths eq {}} {
        error "$dir: no $kind table of $device at $corner, $temp_c C, finger width $finger_width_um um"
    }
    lassign [bracket $lengths $l_um L_um "$dir ($device $corner $temp_c C)"] i
    set path [file join $dir [file_name $kind $device $corner $temp_c [lindex $lengths $i] $finger_width_um]]
    set table [read_table $path]
    if {![dict exists $table axis_values $axis]} {
        error "$path: no axis $axis"
    }
    set values [dict get $table axis_values $axis]
    return [list [lindex $values 0] [lindex $values end]]
}

proc ::tables::forget {} {
    variable cache
    variable lengths_cache
    variable resistor_cache
    array unset cache
    array unset lengths_cache
    array unset resistor_cache
}
