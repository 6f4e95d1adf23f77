* noise bench, the control script of xschem/tb/noise.sch
* KLU solves the extracted netlist's operating points three times faster
* than the default solver; ngspice refuses .noise under it, so the solver
* is switched to sparse for the noise run alone
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl
set setting = 0
while $setting < 10
  let target = 62.5 - $setting
  set target_dbohm = "$&target"
.include setting_search.ctl
  echo "setting {$setting}: target $target_dbohm dBOhm at V_C $vc_found_v V"
* the row reads 500 MHz alone, and each point costs an adjoint solve of
* every resistor of the extraction, so the sweep spans one decade round it
  option sparse
  noise v(out) Iin dec 20 100meg 1g
  option klu
* .noise leaves the integrated plot current: the spectrum is the one before it.
  setplot previous
  wrdata noise_s{$setting}.txt inoise_spectrum
* Every plot is dropped once written: ngspice refuses .noise under a save
* list, and the plots of ten settings on the extracted netlist took 2.4 GB.
  destroy all
  let next = $setting + 1
  set setting = "$&next"
end
.endc
