* The V_C of one gain setting on the grid of 1/4096 of [0.1 V, VDD - 0.1 V],
* left in vc_found_v and on Vvc: the step of twelve halvings of the whole
* range, reached from the last setting's bracket by interpolation in dB.
* Its ends are never simulated, so a target out of reach stops at one exactly.

* bracket
set ss_lo_step = 0
set ss_hi_step = 4096
set ss_lo_known = 0
set ss_hi_known = 0
set ss_lo_db = 0
set ss_hi_db = 0
set ss_stride = 256
* a lower target than the last setting's lies at a higher V_C, so the last
* bracket's ends that read above this target bound it from below
if $?ss_last_target_dbohm
  if $ss_last_target_dbohm > $target_dbohm
    set ss_lo_step = $ss_last_lo_step
    set ss_lo_known = $ss_last_lo_known
    set ss_lo_db = $ss_last_lo_db
    if $ss_last_hi_known
      if $ss_last_hi_db > $target_dbohm
        set ss_lo_step = $ss_last_hi_step
        set ss_lo_known = 1
        set ss_lo_db = $ss_last_hi_db
      end
    end
    if $ss_last_gap > 0
      set ss_stride = $ss_last_gap
    end
  end
end

* probes: |Z_T| falls as V_C rises, so each one moves an end of the bracket
set ss_probes = 0
set ss_moved = 0
set ss_lo_scale = 1
set ss_hi_scale = 1
while $ss_hi_step - $ss_lo_step > 1
  let ss_bisect = floor(($ss_lo_step + $ss_hi_step) / 2)
  set ss_probe = "$&ss_bisect"
  if $ss_lo_known
    if $ss_hi_known
* both ends read: interpolate in dB; an end that has held twice counts at
* half its distance from the target, so the probes close in on it
      let ss_f_lo = ($ss_lo_db - $target_dbohm) * $ss_lo_scale
      let ss_f_hi = ($ss_hi_db - $target_dbohm) * $ss_hi_scale
      let ss_guess = $ss_lo_step + floor(ss_f_lo / (ss_f_lo - ss_f_hi) * ($ss_hi_step - $ss_lo_step))
      let ss_guess = max(min(ss_guess, $ss_hi_step - 1), $ss_lo_step + 1)
      set ss_probe = "$&ss_guess"
    else
* only the low end read: stride up from it, doubling
      let ss_guess = min($ss_lo_step + $ss_stride, $ss_hi_step - 1)
      set ss_probe = "$&ss_guess"
      let ss_twice = 2 * $ss_stride
      set ss_stride = "$&ss_twice"
    end
  end
  let ss_vc = 0.1 + $ss_probe * ($ss_vdd_v - 0.2) / 4096
  set ss_vc_v = "$&ss_vc"
  alter Vvc dc = $ss_vc_v
  ac lin 1 1meg 1meg
  let ss_tz = 20 * log10(mag(v(out)))
  set ss_tz_db = "$&ss_tz"
  if ss_tz > $target_dbohm
    set ss_lo_step = $ss_probe
    set ss_lo_db = $ss_tz_db
    set ss_lo_known = 1
    set ss_lo_scale = 1
    if $ss_moved = 1
      let ss_half = $ss_hi_scale / 2
      set ss_hi_scale = "$&ss_half"
    end
    set ss_moved = 1
  else
    set ss_hi_step = $ss_probe
    set ss_hi_db = $ss_tz_db
    set ss_hi_known = 1
    set ss_hi_scale = 1
    if $ss_moved = 2
      let ss_half = $ss_lo_scale / 2
      set ss_lo_scale = "$&ss_half"
    end
    set ss_moved = 2
  end
  let ss_next = $ss_probes + 1
  set ss_probes = "$&ss_next"
end

* the far end never moved: the target is out of reach, stop at that bound
if $ss_lo_step = 0
  set ss_final_step = 0
else
  if $ss_hi_step = 4096
    set ss_final_step = 4096
  else
    let ss_mid = ($ss_lo_step + $ss_hi_step) / 2
    set ss_final_step = "$&ss_mid"
  end
end
let ss_vc = 0.1 + $ss_final_step * ($ss_vdd_v - 0.2) / 4096
set vc_found_v = "$&ss_vc"
alter Vvc dc = $vc_found_v

* this bracket and its distance from the last one, for the next setting
set ss_last_gap = 0
if $?ss_last_target_dbohm
  let ss_gap = $ss_lo_step - $ss_last_lo_step
  set ss_last_gap = "$&ss_gap"
end
set ss_last_target_dbohm = $target_dbohm
set ss_last_lo_step = $ss_lo_step
set ss_last_lo_known = $ss_lo_known
set ss_last_lo_db = $ss_lo_db
set ss_last_hi_step = $ss_hi_step
set ss_last_hi_known = $ss_hi_known
set ss_last_hi_db = $ss_hi_db
