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
* ss_1v08_m40. ngspice holds a step's truncation error to a fraction of
* each capacitor's charge, and on a rail near 1 V that fraction is more
* charge than a ring of a fraction of a millivolt moves, so by default the
* steps grow through the ring to TMAX. trtol is cut from 7 to 1e-5 so that
* the steps follow the ring. Where VCORE is still they grow to 20 ns.
option trtol=1e-5
tran 0.5n 6.2u 0 20n
let iload_a = i(Vload)
set wr_singlescale
wrdata loadstep.txt v(vcore) iload_a
.endc
