# prbs.test: the PRBS pattern and its generator, the eye and jitter procs
# against hand calculations, and the prbs bench's post script on synthetic
# records.

package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tclsh [info nameofexecutable]
set generator [file join $root tools prbs_pattern.tcl]
set fixture [file join $root xschem tb prbs7_pattern.spice]
set measure_script [file join $root woosize lib measure.tcl]
source $generator
source [file join $root woosize lib eye.tcl]
source [file join $here cases prbs make_cases.tcl]

set bits [::prbs::bits]
set bit_s $::prbs::bit_s
set edge_s $::prbs::edge_s
set corners [::prbs::corners [::prbs::lrepeat_list $bits 3]]
# the post script's window
set first_bit 8
set bit_count 254
set record_s [expr {264 * $bit_s}]

set temp_dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] woosize_prbs_[pid]_[clock microseconds]]
file mkdir $temp_dir

# Runs a command; returns {exit_code stdout stderr}.
proc run_command {args} {
    set out_file [file join $::temp_dir run.out]
    set err_file [file join $::temp_dir run.err]
    set code 0
    if {[catch {exec {*}$args > $out_file 2> $err_file} message options]} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error "did not run: $message"
        }
        set code [lindex $error_code 2]
    }
    set texts {}
    foreach path [list $out_file $err_file] {
        set chan [open $path r]
        lappend texts [read $chan]
        close $chan
    }
    return [list $code {*}$texts]
}

# The post's figures on a folder as a dict; a failed run is an error.
proc post_figures {dir} {
    lassign [run_command $::tclsh $::measure_script prbs $dir] code stdout stderr
    if {$code != 0} {
        return -code error "measure.tcl prbs exited $code: $stderr"
    }
    set figures [dict create]
    foreach line [split [string trim $stdout] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            return -code error "unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failing post run: its exit, whether stdout stayed empty, and whether
# stderr matched.
proc post_failure {dir pattern} {
    lassign [run_command $::tclsh $::measure_script prbs $dir] code stdout stderr
    return [list [expr {$code != 0}] [expr {$stdout eq ""}] [regexp -- $pattern $stderr]]
}

# A case folder of the four records: each setting's noiseless record holds
# its bits at 1 V and 0 V, except the levels given (bit -> volts); each
# noise record has its crossings displaced by the delays given.
proc make_case {name high_levels low_levels high_delays low_delays} {
    set dir [file join $::temp_dir $name]
    file mkdir $dir
    foreach setting {0 9} levels [list $high_levels $low_levels] delays [list $high_delays $low_delays] {
        lassign [::prbs_cases::held_levels $::bits $::bit_s 264 $::edge_s 20e-12 1.0 0.0 $levels] times values
        ::prbs_cases::write_record [file join $dir prbs_s${setting}_clean.txt] $times $values
        lassign $delays rising falling
        lassign [::prbs_cases::displaced_edges $::bits $::bit_s 264 $::edge_s 20e-12 $rising $falling] times values
        ::prbs_cases::write_record [file join $dir prbs_s${setting}_noise.txt] $times $values
    }
    return $dir
}

# The first isolated one in the window.
proc isolated_one {} {
    set period [llength $::bits]
    for {set k $::first_bit} {$k < $::first_bit + $::bit_count} {incr k} {
        if {[lindex $::bits [expr {$k % $period}]] && ![lindex $::bits [expr {($k - 1) % $period}]] && ![lindex $::bits [expr {($k + 1) % $period}]]} {
            return $k
        }
    }
    error "no isolated one"
}

# A bound of the locked limits file's row.
proc locked_bound {row key} {
    set chan [open [file join $::root signoff tia.limits.toml] r]
    set text [read $chan]
    close $chan
    # the number runs to the end of its line
    if {![regexp "name = \"$row\"\[^\\\[\]*?$key = (\[0-9.\]+)\\s*\n" $text -> value]} {
        error "no $key for row $row"
    }
    return $value
}

# ---- the pattern ---------------------------------------------------------------

test prbs-1 {one period is 127 bits, 64 ones and 63 zeros, longest runs seven ones and six zeros} -body {
    set longest [dict create 0 0 1 0]
    foreach {value length} [::prbs::runs $bits] {
        dict set longest $value [expr {max([dict get $longest $value], $length)}]
    }
    list [llength $bits] [llength [lsearch -all $bits 1]] [llength [lsearch -all $bits 0]] \
        [dict get $longest 1] [dict get $longest 0]
} -result {127 64 63 7 6}

test prbs-2 {every nonzero seven-bit word appears once in the period: the sequence is of maximal length} -body {
    set words {}
    for {set k 0} {$k < 127} {incr k} {
        set word {}
        for {set j 0} {$j < 7} {incr j} {
            append word [lindex $bits [expr {($k + $j) % 127}]]
        }
        lappend words $word
    }
    list [llength [lsort -unique $words]] [expr {"0000000" in $words}]
} -result {127 0}

test prbs-3 {the committed fixture is the generator's output} -body {
    set out [file join $temp_dir pattern.spice]
    lassign [run_command $tclsh $generator $out] code stdout stderr
    set chan [open $out r]
    set made [read $chan]
    close $chan
    set chan [open $fixture r]
    set committed [read $chan]
    close $chan
    list $code [expr {$made eq $committed}]
} -result {0 1}

test prbs-4 {the PWL steps between 0 and 1 uA in 100 ps from each bit boundary and starts at the last bit's level} -body {
    set wrong {}
    foreach {t i} $corners {
        if {$i != 0.0 && $i != 1e-6} {
            lappend wrong $t
        }
    }
    # the first change: bit 0 is a zero after the period's closing ones
    lassign $corners t0 i0 t1 i1
    list $wrong [expr {$t0 == 0.0 && $i0 == 1e-6 && $t1 == 100e-12 && $i1 == 0.0}] \
        [expr {[lindex $corners end-1] == 381 * 800e-12}]
} -result {{} 1 1}

test prbs-5 {the generator refuses a register that is all zeros, too short or not of bits} -body {
    list [catch {::prbs::bits {0 0 0 0 0 0 0}} m1] [string match "*all-zero*" $m1] \
        [catch {::prbs::bits {1 0 1}} m2] [string match "*seven bits*" $m2] \
        [catch {::prbs::bits {1 0 1 2 0 1 1}} m3] [string match "*not a bit*" $m3]
} -result {1 1 1 1 1 1}

test prbs-6 {the generator without a path, or with one it cannot write, exits non-zero and leaves nothing} -body {
    lassign [run_command $tclsh $generator] code_usage
    set out [file join $temp_dir no_folder pattern.spice]
    lassign [run_command $tclsh $generator $out] code_write stdout stderr
    list $code_usage $code_write [file exists $out] [string match "*prbs_pattern.tcl:*" $stderr]
} -result {2 1 0 1}

# ---- the eye against a single pole -----------------------------------------------

# For T/tau = 3 and the pattern's linear edges of r: the response to a ramp
# that starts at t0 reads 1 - g exp(-(t - t0) / tau) once the ramp is over,
# with g = (tau / r)(exp(r / tau) - 1). At the end of an isolated one after
# the six zeros the output is 1 - g exp(-T/tau) of the swing, and at the end
# of an isolated zero after ones it is g exp(-T/tau); runs of at most seven
# bits leave under 1e-9 of the swing from before. So the opening at the end
# of each bit is 1 - 2 g exp(-T/tau) = 0.87919.
set tau_s [expr {$bit_s / 3.0}]
set ramp_gain [expr {($tau_s / $edge_s) * (exp($edge_s / $tau_s) - 1.0)}]
set hand_opening [expr {1.0 - 2.0 * $ramp_gain * exp(-3.0)}]
lassign [::prbs_cases::single_pole $corners $tau_s -1000.0 5e-12 $record_s 0.45] pole_times pole_values

test eye-1 {the single pole's opening at the end of each bit is 1 - 2 g exp(-T/tau) of the swing} -body {
    lassign [::eye::levels $pole_times $pole_values $bits $bit_s 0.0 $first_bit $bit_count] level_one level_zero longest_one longest_zero
    set opening [::eye::opening_at $pole_times $pole_values $bits $bit_s 0.0 $first_bit $bit_count $level_one $level_zero $bit_s]
    list [expr {abs($opening - $hand_opening) < 1e-4}] [format %.4f $hand_opening] \
        [expr {abs(($level_one - $level_zero) / -1e-3 - 1.0) < 1e-6}] $longest_one $longest_zero
} -result {1 0.8792 1 7 6}

test eye-2 {the best phase lies just after the end of the bit, and opens the eye no more than the edge's share further} -body {
    set eye [::eye::opening $pole_times $pole_values $bits $bit_s 0.0 $first_bit $bit_count]
    set opening [dict get $eye opening]
    set phase_s [dict get $eye phase_s]
    list [expr {$opening >= $hand_opening - 1e-6 && $opening < $hand_opening + 0.005}] \
        [expr {$phase_s >= $bit_s && $phase_s <= $bit_s + $edge_s}]
} -result {1 1}

test eye-3 {sampling at the start of each bit, or with ones and zeros swapped, reads far from the hand value} -body {
    lassign [::eye::levels $pole_times $pole_values $bits $bit_s 0.0 $first_bit $bit_count] level_one level_zero
    set at_start [::eye::opening_at $pole_times $pole_values $bits $bit_s 0.0 $first_bit $bit_count $level_one $level_zero 0.0]
    set inverted {}
    foreach bit $bits {
        lappend inverted [expr {1 - $bit}]
    }
    set swapped [::eye::opening_at $pole_times $pole_values $inverted $bit_s 0.0 $first_bit $bit_count $level_one $level_zero $bit_s]
    list [expr {$at_start < $hand_opening - 0.5}] [expr {$swapped < 0.0}]
} -result {1 1}

test eye-4 {a record that ends before the window's last sample fails} -body {
    set short_count [expr {[llength $pole_times] / 2}]
    list [catch {::eye::opening [lrange $pole_times 0 $short_count] [lrange $pole_values 0 $short_count] $bits $bit_s 0.0 $first_bit $bit_count} message] \
        [string match "*outside the record*" $message]
} -result {1 1}

test eye-5 {equal levels of ones and zeros fail: there is no swing} -body {
    set flat [lrepeat [llength $pole_times] 0.5]
    list [catch {::eye::opening $pole_times $flat $bits $bit_s 0.0 $first_bit $bit_count} message] [string match "*no swing*" $message]
} -result {1 1}

# ---- the crossing spread ----------------------------------------------------------

test jitter-1 {crossings displaced by known delays on rising and on falling edges spread by the greatest less the least} -body {
    set results {}
    foreach {rising falling expected_ps} {
        {100e-12 112e-12} {130e-12 95e-12} 35.0
        {100e-12 150e-12} {120e-12} 50.0
        {120e-12} {90e-12 135e-12} 45.0
    } {
        lassign [::prbs_cases::displaced_edges $bits $bit_s 264 $edge_s 5e-12 $rising $falling] times values expected
        set found [::eye::crossings $times $values 0.5 [expr {$first_bit * $bit_s}] [expr {($first_bit + $bit_count) * $bit_s}]]
        set spread_ps [expr {1e12 * [::eye::spread $found $bit_s 0.0]}]
        lappend results [expr {abs($spread_ps - $expected_ps) < 0.01}]
    }
    set results
} -result {1 1 1}

test jitter-2 {each crossing is found where it was placed} -body {
    lassign [::prbs_cases::displaced_edges $bits $bit_s 264 $edge_s 5e-12 {100e-12 112e-12} {130e-12 95e-12}] times values expected
    set found [::eye::crossings $times $values 0.5 0.0 [expr {264 * $bit_s}]]
    set worst 0.0
    foreach t $found e $expected {
        set worst [expr {max($worst, abs($t - $e))}]
    }
    list [expr {[llength $found] == [llength $expected]}] [expr {$worst < 1e-14}]
} -result {1 1}

test jitter-3 {a spread across the bit's end is taken round the circle, in either order} -body {
    list [format %.1f [expr {1e12 * [::eye::spread {790e-12 1610e-12 2390e-12} $bit_s 0.0]}]] \
        [format %.1f [expr {1e12 * [::eye::spread {2390e-12 1610e-12 790e-12} $bit_s 0.0]}]]
} -result {20.0 20.0}

test jitter-4 {fewer than two crossings fail} -body {
    list [catch {::eye::spread {1e-9} $bit_s 0.0} message] [string match "*fewer than two*" $message]
} -result {1 1}

# ---- the post script --------------------------------------------------------------

set isolated [isolated_one]
set eye_limit_pct [locked_bound eye_opening min]
set jitter_limit_ps [locked_bound jitter max]

test prbs-post-1 {an isolated one at 74.9 % of the swing reads 74.9 %, past the locked 75 %, whichever setting holds it} -body {
    set high_worse [post_figures [make_case eye_high [dict create $isolated 0.749] [dict create $isolated 0.9] {100e-12 100e-12} {100e-12 100e-12}]]
    set low_worse [post_figures [make_case eye_low [dict create $isolated 0.9] [dict create $isolated 0.749] {100e-12 100e-12} {100e-12 100e-12}]]
    list [format %.2f [dict get $high_worse eye_opening_pct]] [format %.2f [dict get $low_worse eye_opening_pct]] \
        [format %.2f [dict get $high_worse eye_low_pct]] [format %.2f [dict get $low_worse eye_high_pct]] \
        [expr {[dict get $high_worse eye_opening_pct] < $eye_limit_pct}]
} -result {74.90 74.90 90.00 90.00 1}

test prbs-post-2 {crossings spread by 55.1 ps read 55.1 ps, past the locked 55 ps, whichever setting holds them} -body {
    set high_worse [post_figures [make_case jitter_high {} {} {{100e-12 155.1e-12} {120e-12}} {{100e-12 110e-12} {105e-12}}]]
    set low_worse [post_figures [make_case jitter_low {} {} {{100e-12 110e-12} {105e-12}} {{100e-12 155.1e-12} {120e-12}}]]
    list [format %.2f [dict get $high_worse jitter_ps]] [format %.2f [dict get $low_worse jitter_ps]] \
        [format %.2f [dict get $high_worse jitter_low_ps]] [format %.2f [dict get $low_worse jitter_high_ps]] \
        [expr {[dict get $high_worse jitter_ps] > $jitter_limit_ps}]
} -result {55.10 55.10 10.00 10.00 1}

test prbs-post-3 {the post writes each setting's eye for the plots, two bits a trace} -body {
    set dir [file join $temp_dir eye_high]
    set chan [open [file join $dir eye_s0.txt] r]
    set lines [split [read $chan] \n]
    close $chan
    set traces 0
    set longest_ps 0.0
    foreach line $lines {
        if {$line eq ""} {
            incr traces
        } elseif {[string index $line 0] ne "#"} {
            set longest_ps [expr {max($longest_ps, [lindex $line 0])}]
        }
    }
    list [file exists [file join $dir eye_s9.txt]] $traces [format %.0f $longest_ps]
} -result {1 254 1600}

test prbs-post-4 {a missing record fails with its name and prints no figure} -body {
    set dir [make_case missing {} {} {100e-12 100e-12} {100e-12 100e-12}]
    file delete [file join $dir prbs_s9_noise.txt]
    post_failure $dir {prbs_s9_noise.txt}
} -result {1 1 1}

test prbs-post-5 {a garbled line fails with its place} -body {
    set dir [make_case garbled {} {} {100e-12 100e-12} {100e-12 100e-12}]
    set path [file join $dir prbs_s0_clean.txt]
    set chan [open $path a]
    puts $chan " 2.2e-07  0.5  junk "
    close $chan
    post_failure $dir {prbs_s0_clean.txt:[0-9]+: expected two numbers}
} -result {1 1 1}

test prbs-post-6 {a truncated record, cut before the window ends, fails} -body {
    set dir [make_case truncated {} {} {100e-12 100e-12} {100e-12 100e-12}]
    set path [file join $dir prbs_s9_clean.txt]
    set chan [open $path r]
    set lines [split [string trim [read $chan] \n] \n]
    close $chan
    set chan [open $path w]
    puts $chan [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    close $chan
    post_failure $dir {prbs_s9_clean.txt: .*outside the record}
} -result {1 1 1}

test prbs-post-7 {a noise record with no crossing of the mid level fails} -body {
    set dir [make_case flat_noise {} {} {100e-12 100e-12} {100e-12 100e-12}]
    set chan [open [file join $dir prbs_s0_noise.txt] w]
    for {set n 0} {$n <= 1000} {incr n} {
        puts $chan [format " %.10e  %.10e " [expr {$n * 2.2e-10}] 0.9]
    }
    close $chan
    post_failure $dir {prbs_s0_noise.txt: fewer than two crossings}
} -result {1 1 1}

# ---- the document's runs ------------------------------------------------------------

# A run folder as signoff sim leaves it, with run.sp, cells.spice, the
# .spiceinit three folders up, and the run.log text given.
proc fake_run_folder {name run_sp log_text} {
    set top [file join $::temp_dir $name]
    set run [file join $top spec prbs tt]
    file mkdir $run [file join $top spice]
    foreach {file text} [list [file join $run run.sp] $run_sp [file join $run cells.spice] "* cells\n" \
            [file join $top spice .spiceinit] "set num_threads=1\n" [file join $run run.log] $log_text] {
        set chan [open $file w]
        puts -nonewline $chan $text
        close $chan
    }
    return $run
}

test prbs-runs-1 {the noise-source check and the step comparison refuse a missing folder} -body {
    set missing [file join $temp_dir no_such_run]
    lassign [run_command sh [file join $root doc runs noise_sources.sh] $missing] code_noise
    lassign [run_command sh [file join $root doc runs prbs_steps.sh] $missing] code_steps
    list $code_noise $code_steps
} -result {1 1}

test prbs-runs-2 {a run log without the settings' V_C fails before any simulation} -body {
    set run [fake_run_folder no_vc "* deck\nIpat 0 in pwl(0 0 1n 1u)\n.control\n.endc\n" "vc_high_v = garbled\n"]
    lassign [run_command sh [file join $root doc runs noise_sources.sh] $run] code_noise stdout_noise stderr_noise
    lassign [run_command sh [file join $root doc runs prbs_steps.sh] $run] code_steps stdout_steps stderr_steps
    list $code_noise [string match "*no vc_high_v and vc_low_v*" $stderr_noise] $code_steps [string match "*no vc_high_v*" $stderr_steps]
} -result {1 1 1 1}

test prbs-runs-3 {the noise-source check refuses a deck without the pattern's source} -body {
    set run [fake_run_folder no_pattern "* deck\n.control\n.endc\n" "vc_high_v = 0.7\nvc_low_v = 0.8\n"]
    lassign [run_command sh [file join $root doc runs noise_sources.sh] $run] code stdout stderr
    list $code [string match "*no Ipat source*" $stderr]
} -result {1 1}

file delete -force $temp_dir
cleanupTests
