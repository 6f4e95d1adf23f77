* op bench, the control script of xschem/tb/op.sch
* V_GS of M_GF and M_LF is taken from net voltages, because extraction
* renumbers the devices and a device probe would void the run.
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(in) v(out) v(vc) v(vdd) v(x1.n1) v(x1.n2) i(vdd)
let target = 62.5
set target_dbohm = "$&target"
.include setting_search.ctl
op
let power_high_mw = -i(vdd) * v(vdd) * 1000
let vgs_mgf_high = v(vc) - v(in)
let vgs_mlf_high = v(vc) - v(x1.n1)
set power_high_mw = "$&power_high_mw"
echo "vgs_mgf_high_v = $&vgs_mgf_high"
echo "vgs_mlf_high_v = $&vgs_mlf_high"
let target = 53.5
set target_dbohm = "$&target"
.include setting_search.ctl
op
let power_low_mw = -i(vdd) * v(vdd) * 1000
let vgs_mgf_low = v(vc) - v(in)
let vgs_mlf_low = v(vc) - v(x1.n1)
echo "vgs_mgf_low_v = $&vgs_mgf_low"
echo "vgs_mlf_low_v = $&vgs_mlf_low"
echo "v_in_v = $&v(in)"
echo "v_n1_v = $&v(x1.n1)"
echo "v_n2_v = $&v(x1.n2)"
echo "v_out_v = $&v(out)"
* the greater of the two settings' supply power
if power_low_mw > $power_high_mw
  echo "power_mw = $&power_low_mw"
else
  echo "power_mw = $power_high_mw"
end
.endc
