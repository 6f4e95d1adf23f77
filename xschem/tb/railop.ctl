* railop bench, the control script of xschem/tb/railop.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(out) v(vcore) v(vdd) i(vref)
set target_dbohm = 62.5
.include setting_search.ctl
echo "vc_high_v = $vc_found_v"
op
* the op plot's default scale is its first node, so it gets an index of its own
let index = 0
setscale index
let vdd_v = v(vdd)
let vcore_v = v(vcore)
let iref_a = i(Vref)
set wr_singlescale
wrdata railop.txt vdd_v vcore_v iref_a
.endc
