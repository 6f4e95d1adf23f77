* rail_loop.sp: loop gain of the core rail with the TIA as load
.include corner.sp
.include cells.spice
.include core_rail_open.sp
.param vc_v={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vvc vc 0 {vc_v}

* rail and load
Xrail vdd vcore 0 vm vm_sense core_rail_open pass_fingers={pass_fingers}
Xtia in out vc vcore 0 tia

* loop break at the sense gate: closed at DC, open above a few mHz
Lbreak vm vm_sense 1e9
Cbreak vm_sense inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let pass_vsd_mv = 1000 * (v(vdd) - v(vcore))
let pass_vdsat_mv = 1000 * @n.xrail.xmpass.nsg13_lv_pmos[vdss]
let pass_gm_over_gds = @n.xrail.xmpass.nsg13_lv_pmos[gm] / @n.xrail.xmpass.nsg13_lv_pmos[gds]
echo "vcore_v = $&v(vcore)"
echo "pass_vsd_mv = $&pass_vsd_mv"
echo "pass_vdsat_mv = $&pass_vdsat_mv"
echo "pass_gm_over_gds = $&pass_gm_over_gds"

ac dec 50 10 10g
let loop = -v(vm) / v(vm_sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
meas ac m180_hz when loop_deg=-180 fall=1
meas ac m180_db find loop_db when loop_deg=-180 fall=1
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_deg
let gain_margin_db = -m180_db
echo "loop_gain_db = $&loop_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
wrdata loop.txt loop_db loop_deg
.endc
.end
