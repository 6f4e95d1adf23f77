* psrr bench, the control script of xschem/tb/psrr.sch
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
set setting = 0
while $setting < 10
  let target = 62.5 - $setting
  set target_dbohm = "$&target"
* the search reads Z_T, so the photodiode carries the ac and VDD none
  alter Iin acmag = 1
  alter Vdd acmag = 0
.include setting_search.ctl
  echo "setting {$setting}: target $target_dbohm dBOhm at V_C $vc_found_v V"
  alter Iin acmag = 0
  alter Vdd acmag = 1
  ac dec 20 1meg 1g
  let psrr_ratio = mag(v(out) / v(vdd))
  wrdata psrr_s{$setting}.txt psrr_ratio
  let next = $setting + 1
  set setting = "$&next"
end
.endc
