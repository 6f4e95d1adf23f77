* rail_op.sp: the TIA on the core rail beside a copy on the chip supply
.include corner.sp
.include cells.spice
.include core_rail.sp
.param vc_v={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vvc vc 0 {vc_v}

* TIA on the rail
Vrail_meas vdd vdd_rail 0
Xrail vdd_rail vcore 0 core_rail pass_fingers={pass_fingers}
Vcore_meas vcore vcore_tia 0
Xtia in out vc vcore_tia 0 tia

* the same TIA and a unit inverter on VDD
Vtia_meas vdd vdd_tia 0
Xtia_vdd in_vdd out_vdd vc vdd_tia 0 tia
XMunit_n vm_unit vm_unit 0 0 sg13_lv_nmos w=2u l=0.25u ng=1
XMunit_p vm_unit vm_unit vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1

.control
set num_threads=1
op
let vcore_v = v(vcore)
let drop_mv = 1000 * (v(vdd) - v(vcore))
let i_core_ma = 1000 * i(Vcore_meas)
let i_tia_vdd_ma = 1000 * i(Vtia_meas)
let i_rail_ua = 1e6 * (i(Vrail_meas) - i(Vcore_meas))
let pass_gate_v = v(xrail.b)
let vm_tia_v = v(in)
let vm_replica_v = v(xrail.vm)
let vm_tia_vdd_v = v(in_vdd)
let vm_unit_vdd_v = v(vm_unit)
let vm_shift_mv = 1000 * (v(in_vdd) - v(in))
let replica_ua = 1e6 * @n.xrail.xmrep_n.nsg13_lv_nmos[ids]
let reference_ua = 1e6 * @n.xrail.xmb1.nsg13_lv_nmos[ids]
echo "vcore_v = $&vcore_v"
echo "drop_mv = $&drop_mv"
echo "i_core_ma = $&i_core_ma"
echo "i_tia_vdd_ma = $&i_tia_vdd_ma"
echo "i_rail_ua = $&i_rail_ua"
echo "pass_gate_v = $&pass_gate_v"
echo "replica_ua = $&replica_ua"
echo "reference_ua = $&reference_ua"
echo "vm_tia_v = $&vm_tia_v"
echo "vm_replica_v = $&vm_replica_v"
echo "vm_tia_vdd_v = $&vm_tia_vdd_v"
echo "vm_unit_vdd_v = $&vm_unit_vdd_v"
echo "vm_shift_mv = $&vm_shift_mv"
.endc
.end
