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

* noise sources: at each setting one white current at IN whose output noise
* from 10 MHz to the Nyquist frequency of its 250 ps steps equals the .noise
* output noise there. A value held for ts has the one-sided density
* 2 sigma^2 ts sinc^2(f ts). ngspice refuses .noise under KLU and under a
* save list, so the solver is sparse for it and nothing is saved before it.
set noise_ts_s = 250e-12
foreach setting 0 9
  if $setting = 0
    alter Vvc dc = $vc_high_v
  else
    alter Vvc dc = $vc_low_v
  end
  option sparse
  noise v(out) Iin dec 10 10meg 2g
  option klu
  setplot previous
  let f_hz = real(frequency)
  let out_v2 = onoise_spectrum^2
  let zt_ohm2 = (onoise_spectrum / inoise_spectrum)^2
  let x = pi * f_hz * $noise_ts_s
  let shaped_ohm2 = zt_ohm2 * (sin(x) / x)^2
* trapezoids over the sweep
  let out_v2_total = 0
  let shaped_total = 0
  let i = 1
  while i < length(f_hz)
    let width_hz = f_hz[i] - f_hz[i - 1]
    let out_v2_total = out_v2_total + width_hz * (out_v2[i] + out_v2[i - 1]) / 2
    let shaped_total = shaped_total + width_hz * (shaped_ohm2[i] + shaped_ohm2[i - 1]) / 2
    let i = i + 1
  end
  let sigma_a = sqrt(out_v2_total / (2 * $noise_ts_s * shaped_total))
  let density_parthz = 1e12 * sqrt(out_v2_total / shaped_total)
  let out_uv = 1e6 * sqrt(out_v2_total)
  if $setting = 0
    set sigma_high_a = "$&sigma_a"
    echo "noise_high_parthz = $&density_parthz"
    echo "noise_out_high_uv = $&out_uv"
  else
    set sigma_low_a = "$&sigma_a"
    echo "noise_low_parthz = $&density_parthz"
    echo "noise_out_low_uv = $&out_uv"
  end
  destroy all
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
