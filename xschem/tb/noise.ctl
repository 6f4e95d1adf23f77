* noise bench, the control script of xschem/tb/noise.sch
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
* keep only what the post script reads: every analysis otherwise stores
* every node of the extracted netlist, gigabytes over a bench
save v(out) v(vdd)
op
let ss_vdd = v(vdd)
set ss_vdd_v = "$&ss_vdd"
set setting = 0
while $setting < 10
  let target = 62.5 - $setting
  set target_dbohm = "$&target"
.include setting_search.ctl
  echo "setting {$setting}: target $target_dbohm dBOhm at V_C $vc_found_v V"
  noise v(out) Iin dec 20 1meg 5g
* .noise leaves the integrated plot current: the spectrum is the one before it.
  setplot previous
  wrdata noise_s{$setting}.txt inoise_spectrum
  let next = $setting + 1
  set setting = "$&next"
end
.endc
