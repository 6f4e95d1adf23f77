* startup bench, the control script of xschem/tb/startup.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(out) v(vcore) v(vdd) i(vref)
op
let ss_vdd = v(vdd)
set ss_vdd_v = "$&ss_vdd"
set target_dbohm = 62.5
.include setting_search.ctl
echo "vc_high_v = $vc_found_v"

* the .op values that the start-up must reach; the op plot's default scale
* is its first node, so it gets an index of its own
op
let index = 0
setscale index
let vcore_v = v(vcore)
let out_v = v(out)
let iref_a = i(Vref)
set wr_singlescale
wrdata startup_op.txt vcore_v out_v iref_a

* every node from 0 V (uic) as VDD ramps; 20 us, so that a reference stuck
* at zero reads past the 10 us limit
tran 20n 20u uic
let iref_a = i(Vref)
wrdata startup.txt v(vcore) v(out) iref_a
.endc
