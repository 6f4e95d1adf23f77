* vt_body_ss_m40.sp: V_t of one M_GF finger (5 um, L = 0.5 um) at ss, -40 C,
* source at 0.54 V (V_M at 1.08 V), bulk on VSS and bulk on the source.
* V_t is taken as V_GS at 100 nA * W/L with V_DS = 10 mV.
.lib cornerMOSlv.lib mos_ss
.option seed=1
.temp -40
.param vs=0.54
Vs s 0 {vs}
Vd d 0 {vs + 0.01}
Vg g 0 {vs + 0.5}
Vb b 0 0
XM d g s b sg13_lv_nmos w=5u l=0.5u ng=1
.control
set num_threads=1
* bulk on VSS
dc Vg 0.54 1.62 1m
let id_a = -i(vd)
meas dc vgate_grounded_v when id_a=1e-6
let vt_bulk_vss = vgate_grounded_v - 0.54
set vt_bulk_vss_v = "$&vt_bulk_vss"
echo "vt_bulk_vss_v = $vt_bulk_vss_v"
* bulk on the source
alter Vb dc = 0.54
dc Vg 0.54 1.62 1m
let id_a = -i(vd)
meas dc vgate_tied_v when id_a=1e-6
let vt_bulk_source = vgate_tied_v - 0.54
echo "vt_bulk_source_v = $&vt_bulk_source"
let vt_shift = $vt_bulk_vss_v - vt_bulk_source
echo "vt_body_shift_v = $&vt_shift"
.endc
.end
