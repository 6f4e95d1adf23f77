* prbs bench, the control script of xschem/tb/prbs.sch
* KLU solves the extracted netlist in half the time of the default solver
.option klu
.include first_op.spice
.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
.include first_op.ctl

* the high- and low-gain settings
set target_dbohm = 62.5
.include setting_search.ctl
set vc_high_v = $vc_found_v
echo "vc_high_v = $vc_high_v"
set target_dbohm = 53.5
.include setting_search.ctl
set vc_low_v = $vc_found_v
echo "vc_low_v = $vc_low_v"

* noise sources, one a setting, sized from .noise
foreach setting 0 9
  if $setting = 0
    alter Vvc dc = $vc_high_v
  else
    alter Vvc dc = $vc_low_v
  end
.include noise_sizing.ctl
  if $setting = 0
    set sigma_high_a = $sizing_sigma_a
    echo "noise_high_parthz = $sizing_density_parthz"
    echo "noise_out_high_uv = $sizing_out_uv"
  else
    set sigma_low_a = $sizing_sigma_a
    echo "noise_low_parthz = $sizing_density_parthz"
    echo "noise_out_low_uv = $sizing_out_uv"
  end
end

* noiseless runs, settled from the operating point at the pattern's first
* level; steps of at most 100 ps, the edges' length
save v(out)
foreach setting 0 9
  if $setting = 0
    alter Vvc dc = $vc_high_v
  else
    alter Vvc dc = $vc_low_v
  end
  tran 100p 208n 0 100p
  set wr_singlescale
  wrdata prbs_s{$setting}_clean.txt v(out)
  destroy all
end

* the same with the noise source, trrandom of the run's seed, which repeats;
* each new value is a breakpoint, so the steps follow its 250 ps
alterparam noise_ts_s = $noise_ts_s
foreach setting 0 9
  if $setting = 0
    alterparam noise_sigma_a = $sigma_high_a
    reset
    alter Vvc dc = $vc_high_v
  else
    alterparam noise_sigma_a = $sigma_low_a
    reset
    alter Vvc dc = $vc_low_v
  end
  save v(out)
  tran 250p 206.4n 0 250p
  set wr_singlescale
  wrdata prbs_s{$setting}_noise.txt v(out)
  destroy all
end
.endc
