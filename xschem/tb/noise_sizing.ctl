* The noise source of the prbs bench at the V_C on Vvc: one white current
* at IN whose output noise from 10 MHz to the Nyquist frequency of its
* 250 ps steps equals the .noise output noise there. A value held for ts
* has the one-sided density 2 sigma^2 ts sinc^2(f ts). Leaves sizing_sigma_a,
* sizing_density_parthz and sizing_out_uv, and destroys its plots.
* ngspice refuses .noise under KLU and under a save list, so the solver is
* sparse for it and nothing may be saved before it.
set noise_ts_s = 250e-12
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
set sizing_sigma_a = "$&sigma_a"
set sizing_density_parthz = "$&density_parthz"
set sizing_out_uv = "$&out_uv"
destroy all
