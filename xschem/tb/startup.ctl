* startup bench, the control script of xschem/tb/startup.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
* the rail's zero-current state: the constant-gm loop's diode and its
* resistor at 0 V. The ramp below starts every node at 0 V anyway; the
* second run holds these for its operating point at full VDD and releases
* them at t = 0.
.ic v(x1.nb)=0 v(x1.nref)=0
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

* VDD at its full value from the start, the loop held at zero current in the
* operating point and then released: a fast ramp kicks a constant-gm loop out
* of that state through its capacitances, which a slow supply does not
alter @Vdd[pwl] = [ 0 $ss_vdd_v 1u $ss_vdd_v ]
tran 20n 20u
let iref_a = i(Vref)
wrdata startup_held.txt v(vcore) v(out) iref_a
.endc
