* four-node small-signal model of the TIA, written as elements
* Element values are those of tests/model.test ("linear_tt"), rounded from
* the tt operating point of the hand sizes; the test runs this deck and
* holds the bandwidth and peaking of woosize's network to it.

.param gm_inv1=5.8m gds_inv1=0.23m cgg_inv1=110f cgd_inv1=20f cdd_inv1=28f
.param gm_load1=2.9m gds_load1=0.116m cgg_load1=55.8f cgd_load1=10.4f cdd_load1=14.4f
.param gm_inv2=8.7m gds_inv2=0.348m cgg_inv2=164f cgd_inv2=29.5f cdd_inv2=41.6f
.param g_gf=0.6m c_gf=50f g_lf=0.48m c_lf=40f

* stage 1, IN to N1
G1 n1 0 in 0 {gm_inv1}
R1 n1 0 {1/gds_inv1}
C1m in n1 {cgd_inv1}
C1i in 0 {cgg_inv1-cgd_inv1}
C1o n1 0 {cdd_inv1-cgd_inv1}

* stage 1 diode load
Rl1 n1 0 {1/(gm_load1+gds_load1)}
Cl1 n1 0 {cgg_load1+cdd_load1-2*cgd_load1}

* stage 2, N1 to N2
G2 n2 0 n1 0 {gm_inv2}
R2 n2 0 {1/gds_inv2}
C2m n1 n2 {cgd_inv2}
C2i n1 0 {cgg_inv2-cgd_inv2}
C2o n2 0 {cdd_inv2-cgd_inv2}

* stage 3 (the size of stage 1), N2 to OUT
G3 out 0 n2 0 {gm_inv1}
R3 out 0 {1/gds_inv1}
C3m n2 out {cgd_inv1}
C3i n2 0 {cgg_inv1-cgd_inv1}
C3o out 0 {cdd_inv1-cgd_inv1}

* stage 3 diode load (the size of stage 2)
Rl3 out 0 {1/(gm_inv2+gds_inv2)}
Cl3 out 0 {cgg_inv2+cdd_inv2-2*cgd_inv2}

* feedback pairs
Rgf out in {1/g_gf}
Cgfo out 0 {c_gf}
Cgfi in 0 {c_gf}
Rlf n2 n1 {1/g_lf}
Clfo n2 0 {c_lf}
Clfi n1 0 {c_lf}

* photodiode and load
Cpd in 0 0.5p
Iin 0 in dc 0 ac 1
Cload out 0 100f

.control
set num_threads=1
ac dec 400 1meg 20g
let zt_ohm = mag(v(out))
meas ac z0_ohm find zt_ohm at=1meg
let zt_rel = zt_ohm / z0_ohm
meas ac bw_3db_hz when zt_rel=0.70710678 fall=1
meas ac z_peak_ohm max zt_ohm
let peaking = 20 * log10(z_peak_ohm / z0_ohm)
echo "z0_ohm = $&z0_ohm"
echo "bw_3db_hz = $&bw_3db_hz"
echo "peaking_db = $&peaking"
.endc
.end
