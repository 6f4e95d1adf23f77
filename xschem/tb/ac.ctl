* ac bench, the control script of xschem/tb/ac.sch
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
let cl_given = @cl[capacitance]
set cl_given_f = "$&cl_given"
set setting = 0
while $setting < 10
  let target = 62.5 - $setting
  set target_dbohm = "$&target"
.include setting_search.ctl
  echo "setting {$setting}: target $target_dbohm dBOhm at V_C $vc_found_v V"
  if $setting = 0
    echo "vc_high_v = $vc_found_v"
  end
  if $setting = 9
    echo "vc_low_v = $vc_found_v"
  end
* |Z_T| with OUT open, then with Cl
  alter Cl capacitance = 0
  ac dec 50 1meg 20g
  let zt_ohm = mag(v(out))
  wrdata ac_s{$setting}_open.txt zt_ohm
  alter Cl capacitance = $cl_given_f
  ac dec 50 1meg 20g
  let zt_ohm = mag(v(out))
  wrdata ac_s{$setting}_cl.txt zt_ohm
  let next = $setting + 1
  set setting = "$&next"
end
.endc
