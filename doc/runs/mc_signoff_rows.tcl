# The Monte Carlo rows of a signoff run against the same samples of make mc
#   usage: tclsh doc/runs/mc_signoff_rows.tcl VALUES_CSV SAMPLES_CSV [CORNER]
# Prints the summary of each over the samples that both hold, and the
# largest difference of a sample's bw_ratio and peaking between the two.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools mc_summary.tcl]

proc fail {message} {
    puts stderr "mc_signoff_rows: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    return $lines
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh doc/runs/mc_signoff_rows.tcl VALUES_CSV SAMPLES_CSV \[CORNER\]"
}
lassign $argv values_csv samples_csv corner
if {$corner eq ""} { set corner tt }

# sign-off's samples
set lines [read_lines $values_csv]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$values_csv: not a signoff values.csv" }
set signoff [dict create]
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value
    set columns {bw_ratio_mc bw_ratio peaking_mc peaking_max_db}
    if {[dict exists $columns $row] && [regexp "^$corner sample (\[0-9\]+)\$" $where -> sample]} {
        dict set signoff $sample [dict get $columns $row] $value
    }
}
if {[dict size $signoff] < 2} { fail "$values_csv: fewer than two Monte Carlo samples at $corner" }

# make mc's rows of the same samples
set lines [read_lines $samples_csv]
set header [split [lindex $lines 0] ,]
set bw_index [lsearch -exact $header bw_ratio]
set peaking_index [lsearch -exact $header peaking_max_db]
if {[lindex $header 0] ne "sample" || $bw_index < 0 || $peaking_index < 0} { fail "$samples_csv: not a samples file of make mc" }
set ours [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    set sample [lindex $fields 0]
    if {[dict exists $signoff $sample]} {
        dict set ours $sample [dict create bw_ratio [lindex $fields $bw_index] peaking_max_db [lindex $fields $peaking_index]]
    }
}
if {[dict size $ours] != [dict size $signoff]} {
    fail "$samples_csv holds [dict size $ours] of the [dict size $signoff] samples of $values_csv"
}

# each side's summary through tools/mc_summary.tcl
set temp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mc_signoff_rows_[pid]]
file mkdir $temp
foreach {label source} [list "signoff run ($values_csv)" $signoff "make mc ($samples_csv)" $ours] {
    set path [file join $temp samples.csv]
    set chan [open $path w]
    puts $chan sample,bw_ratio,peaking_max_db
    foreach sample [lsort -integer [dict keys $source]] {
        puts $chan "$sample,[dict get $source $sample bw_ratio],[dict get $source $sample peaking_max_db]"
    }
    close $chan
    if {[catch {::mc::summary [file join $root signoff tia.limits.toml] $path} text]} {
        file delete -force $temp
        fail $text
    }
    puts "$label, samples [join [lsort -integer [dict keys $source]] { }]:"
    puts $text
}
file delete -force $temp

foreach name {bw_ratio peaking_max_db} {
    set largest 0.0
    dict for {sample figures} $signoff {
        set difference [expr {abs([dict get $figures $name] - [dict get $ours $sample $name])}]
        if {$difference > $largest} { set largest $difference }
    }
    puts [format "largest difference of a sample's %s = %.3g" $name $largest]
}
