* predict bench, the control script of xschem/tb/predict.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(out) v(vdd)

* high-gain setting
set target_dbohm = 62.5
.include setting_search.ctl
echo "vc_high_v = $vc_found_v"
ac dec 100 1meg 20g
* wrdata of the complex v(out) writes frequency, real and imaginary part
wrdata predict_high.txt v(out)

* low-gain setting
set target_dbohm = 53.5
.include setting_search.ctl
echo "vc_low_v = $vc_found_v"
ac dec 100 1meg 20g
wrdata predict_low.txt v(out)
.endc
