# Predicted against simulated figures of the high- and low-gain settings
#   usage: tclsh doc/runs/prediction_table.tcl EXTRACTED_SPEC_DIR SCHEMATIC_SPEC_DIR
# Each folder holds predict/CORNER and noise/CORNER as signoff leaves them.

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach library {tables triode response network tia measure} {
    source [file join $root woosize lib $library.tcl]
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/runs/prediction_table.tcl EXTRACTED_SPEC_DIR SCHEMATIC_SPEC_DIR"
    exit 2
}
lassign $argv extracted_dir schematic_dir

# corner: process, res, VDD, temperature
set corners {
    tt          {tt typ 1.2 27}
    ss_1v08_m40 {ss wcs 1.08 -40}
    ff_1v32_m40 {ff bcs 1.32 -40}
}

# Simulated figures of one setting in one view.
proc simulated {spec_dir corner setting noise_file} {
    set path [file join $spec_dir predict $corner predict_$setting.txt]
    set rows [::measure::read_response $path]
    lassign [::response::w0_q $rows $path] w0 q
    set noise_path [file join $spec_dir noise $corner $noise_file]
    set noise [::measure::interp_loglog $noise_path [::measure::read_vector $noise_path] 500e6]
    return [dict create bw_3db_ghz [expr {[::response::bw_3db_hz $rows $path] / 1e9}] \
        peaking_db [::response::peaking_db $rows] w0_grad_per_s [expr {$w0 / 1e9}] q $q \
        noise_500m_parthz [expr {$noise * 1e12}]]
}

if {[catch {
    set sizes [::tia::read_sizes [file join $root design tia.sizes.tcl]]
    puts "| corner | setting | figure | letter | model | schematic | extracted |"
    puts "|---|---|---|---|---|---|---|"
    dict for {corner conditions} $corners {
        lassign $conditions process res vdd_v temp_c
        foreach {setting target_dbohm noise_file} {high 62.5 noise_s0.txt low 53.5 noise_s9.txt} {
            set prediction [::tia::predict [file join $root build tables] $sizes $process $res $temp_c $vdd_v $target_dbohm]
            set views [list [simulated $schematic_dir $corner $setting $noise_file] \
                [simulated $extracted_dir $corner $setting $noise_file]]
            foreach {name format} {bw_3db_ghz %.3f peaking_db %.2f w0_grad_per_s %.3f q %.3f noise_500m_parthz %.2f} {
                set cells {}
                foreach column {letter model} {
                    if {[dict exists $prediction $column $name]} {
                        lappend cells [format $format [dict get $prediction $column $name]]
                    } else {
                        lappend cells -
                    }
                }
                foreach view $views {
                    lappend cells [format $format [dict get $view $name]]
                }
                puts "| $corner | $setting | $name | [join $cells { | }] |"
            }
        }
    }
} message]} {
    puts stderr "prediction_table: $message"
    exit 1
}
