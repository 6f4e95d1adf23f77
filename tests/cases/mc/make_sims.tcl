# Run folders as signoff sim leaves them for the ac bench, post.log only,
# for tests/mc.test (tclsh make_sims.tcl DIR). The project's .gitignore
# keeps every *.log out of git, so the folders are written here.

package require Tcl 8.6

namespace eval ::cases {
    variable nominal {tz_high_dbohm 62.4975 tz_low_dbohm 53.5086 bw_min_ghz 0.853943 bw_ratio 1.12518 peaking_max_db 1.0827}
    variable sample_a {tz_high_dbohm 62.5055 tz_low_dbohm 53.4934 bw_min_ghz 0.854108 bw_ratio 1.10949 peaking_max_db 0.934822}
    variable sample_b {tz_high_dbohm 62.5072 tz_low_dbohm 53.4972 bw_min_ghz 0.855748 bw_ratio 1.12807 peaking_max_db 0.970444}
}

proc ::cases::post_log {dir run text} {
    set run_dir [file join $dir spec ac $run]
    file mkdir $run_dir
    set chan [open [file join $run_dir post.log] w]
    puts -nonewline $chan $text
    close $chan
}

proc ::cases::lines {figures} {
    set text ""
    dict for {name value} $figures {
        append text "$name = $value\n"
    }
    return $text
}

proc ::cases::write_all {base} {
    variable nominal
    variable sample_a
    variable sample_b

    # samples 2 and 10, which sort by number, not by name
    set dir [file join $base sim_good]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_10 [lines $sample_b]
    post_log $dir tt_sample_2 [lines $sample_a]

    # sample 2 ran but has no post.log
    set dir [file join $base sim_no_log]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_1 [lines $sample_a]
    file mkdir [file join $dir spec ac tt_sample_2]
    set chan [open [file join $dir spec ac tt_sample_2 run.log] w]
    puts $chan "No. of Data Rows : 216"
    close $chan

    set dir [file join $base sim_garbled]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_1 [lines $sample_a]
    post_log $dir tt_sample_2 [string map {"bw_min_ghz = " "bw_min_ghz: "} [lines $sample_b]]

    set dir [file join $base sim_no_figure]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_1 [lines $sample_a]
    post_log $dir tt_sample_2 [lines [dict remove $sample_b peaking_max_db]]

    set dir [file join $base sim_nan]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_1 [lines $sample_a]
    post_log $dir tt_sample_2 [lines [dict replace $sample_b peaking_max_db nan]]

    set dir [file join $base sim_twice]
    post_log $dir tt [lines $nominal]
    post_log $dir tt_sample_1 [lines $sample_a]
    post_log $dir tt_sample_2 "[lines $sample_b]bw_ratio = 1.12807\n"
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh make_sims.tcl DIR"
        exit 1
    }
    ::cases::write_all [lindex $::argv 0]
}
