# Z_T, w0 and Q of the high-gain setting at tt, by hand
# Run: tclsh doc/runs/hand_tt.tcl
# The unit inverter's figures are those of doc/runs/unit_inverter_tt.sp (tt,
# 27 C, 1.2 V), the finger counts those of the hand design.
set g_unit_s    0.727064e-3 ;# gm_n + gm_p of one finger pair at V_M
set go_unit_s   28.8702e-6  ;# gds_n + gds_p
set c_in_unit_f 15.1455e-15 ;# gate node, drain held
set c_gd_unit_f 6.25661e-15 ;# gate to drain
set c_out_unit_f 5.05702e-15 ;# drain node, gate held
set c_pd_f 0.5e-12
set c_load_f 100e-15
set n1 8 ;# inv1 and inv3 fingers (g_m)
set n2 4 ;# load1 fingers (r_o = 1/g_m2)
set n3 12 ;# inv2 and load3 fingers (g_m')
set r_lf_over_r_gf 1.25
set tz_target_ohm [expr {pow(10, 62.5 / 20)}]

set gm [expr {$n1 * $g_unit_s}]
set gmp [expr {$n3 * $g_unit_s}]
# N1: load1 as a diode, inv1's output conductance
set g1 [expr {$n2 * ($g_unit_s + $go_unit_s) + $n1 * $go_unit_s}]
# N2: inv2's output conductance
set go2 [expr {$n3 * $go_unit_s}]

# Loop gain A0 at DC for a given R_GF (R_LF follows), and the OUT conductance.
proc loop_gain {r_gf} {
    global gm gmp g1 go2 g_unit_s go_unit_s n1 n3 r_lf_over_r_gf
    set r_lf [expr {$r_lf_over_r_gf * $r_gf}]
    set a2 [expr {($gmp * $r_lf - 1) / (1 + $go2 * $r_lf)}]
    set g3 [expr {$n3 * ($g_unit_s + $go_unit_s) + $n1 * $go_unit_s + 1.0 / $r_gf}]
    set a0 [expr {$gm * $a2 / ($g1 + (1 + $a2) / $r_lf) * $gm / $g3}]
    return [list $a0 $g3 $a2]
}

# R_GF that gives the target Z_T = R_GF A0 / (1 + A0): bisection, 60 halvings.
set lo 500.0; set hi 5000.0
for {set i 0} {$i < 60} {incr i} {
    set mid [expr {($lo + $hi) / 2}]
    lassign [loop_gain $mid] a0
    if {$mid * $a0 / (1 + $a0) > $tz_target_ohm} { set hi $mid } else { set lo $mid }
}
set r_gf $mid
lassign [loop_gain $r_gf] a0 g3 a2
set c_o [expr {$n1 * $c_out_unit_f + $n3 * ($c_in_unit_f + $c_out_unit_f - 2 * $c_gd_unit_f) + $c_load_f}]
set c_in [expr {$c_pd_f + $n1 * $c_in_unit_f}]
set tau [expr {$c_o / $g3}]
set rc [expr {$r_gf * $c_in}]
set w0 [expr {sqrt((1 + $a0) / ($rc * $tau))}]
set q [expr {sqrt((1 + $a0) * $rc * $tau) / ($rc + $tau)}]
# -3 dB frequency of a second-order low pass of this w0 and Q
set x [expr {1 - 1 / (2 * $q * $q)}]
set bw [expr {$w0 * sqrt($x + sqrt($x * $x + 1))}]
set pi 3.14159265358979
foreach {name value} [list \
    r_gf_ohm $r_gf r_lf_ohm [expr {$r_lf_over_r_gf * $r_gf}] stage2_gain $a2 loop_gain_a0 $a0 \
    tz_dbohm [expr {20 * log10($r_gf * $a0 / (1 + $a0))}] c_o_ff [expr {$c_o * 1e15}] \
    c_in_ff [expr {$c_in * 1e15}] tau_ps [expr {$tau * 1e12}] f0_ghz [expr {$w0 / 2 / $pi / 1e9}] \
    q $q bw_3db_ghz [expr {$bw / 2 / $pi / 1e9}]] {
    puts [format "%s = %.4g" $name $value]
}
