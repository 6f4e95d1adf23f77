* ac.ctl: the ac bench's control script (included by xschem/tb/ac.sch).
* For each of the ten gain settings (62.5 down to 53.5 dBOhm) it finds V_C
* with setting_search.ctl, then sweeps Z_T from 1 MHz to 20 GHz with OUT open
* and with the bench's load capacitor Cl, and writes |Z_T| with wrdata as
* ac_s<k>_open.txt and ac_s<k>_cl.txt; woosize/lib/measure.tcl ac prints the
* figures from those files. Here it prints vc_high_v and vc_low_v.
.control
op
let ss_vdd = v(vdd)
set ss_vdd_v = "$&ss_vdd"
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
