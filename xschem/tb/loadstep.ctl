* loadstep bench, the control script of xschem/tb/loadstep.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(out) v(vcore) v(vdd) i(vload)
set target_dbohm = 62.5
.include setting_search.ctl
echo "vc_high_v = $vc_found_v"

* 3 us at each level, for the slow recovery of the saturated rail at
* ss_1v08_m40; steps of at most 0.5 ns, six a period at a 300 MHz crossover
tran 0.5n 6.2u
let iload_a = i(Vload)
set wr_singlescale
wrdata loadstep.txt v(vcore) iload_a
.endc
