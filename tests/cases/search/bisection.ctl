* The setting search of commit 2c4b0bb, twelve halvings of the whole range
* of V_C on the grid of 1/4096, kept as the reference that tests/search.test
* holds xschem/tb/setting_search.ctl to. It takes and leaves the same
* variables: target_dbohm and ss_vdd_v in, vc_found_v out.
set ss_lo_step = 0
set ss_hi_step = 4096
set ss_halving = 0
while $ss_halving < 12
  let ss_mid = ($ss_lo_step + $ss_hi_step) / 2
  set ss_mid_step = "$&ss_mid"
  let ss_vc = 0.1 + ss_mid * ($ss_vdd_v - 0.2) / 4096
  set ss_vc_v = "$&ss_vc"
  alter Vvc dc = $ss_vc_v
  ac lin 1 1meg 1meg
  let ss_tz = 20 * log10(mag(v(out)))
  if ss_tz > $target_dbohm
    set ss_lo_step = "$ss_mid_step"
  else
    set ss_hi_step = "$ss_mid_step"
  end
  let ss_next = $ss_halving + 1
  set ss_halving = "$&ss_next"
end
* the far end never moved: the target is out of reach, stop at that bound.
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
