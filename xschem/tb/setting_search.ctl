* setting_search.ctl: the V_C of one gain setting, found as the V_C
* generator's servo would find it (architecture, "Gain settings").
* Included inside a bench's .control block, once for each setting.
* Needs: the source Vvc (V_C), the ac source Iin (1 A into IN), the nodes
* out and vdd, and the set variables target_dbohm and ss_vdd_v (VDD in V,
* taken from an op before the first setting).
* Leaves: the set variable vc_found_v, and Vvc at that voltage.
* Twelve halvings of [VC_MIN, VC_MAX] = [0.1 V, VDD - 0.1 V], counted in
* steps of 1/4096 of the range so that the bounds are exact integers: a
* target out of reach never moves its far end, and the setting stops at the
* bound exactly. |Z_T| falls as V_C rises (the feedback NMOS conducts more).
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
