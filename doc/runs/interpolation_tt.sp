* interpolation_tt.sp: R_on W of the feedback device (sg13_lv_nmos, L = 0.5 um, 5 um fingers) off the table's grid, tt, 27 C
* Run: sh doc/runs/run.sh doc/runs/interpolation_tt.sp
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 0.36
Vd d 0 0.01
Vb 0 b 0.525
XM1 d g 0 b sg13_lv_nmos w=10u l=0.5u ng=2

.control
set num_threads=1

* midway between V_SB grid points
op
let r_on_w = 0.01 * 10 / abs(@n.xm1.nsg13_lv_nmos[ids])
echo "r_on_w_vgs_0360_vsb_0525_ohm_um = $&r_on_w"

* midway between V_GS grid points
alter vg dc = 0.365
alter vb dc = 0.5
op
let r_on_w = 0.01 * 10 / abs(@n.xm1.nsg13_lv_nmos[ids])
echo "r_on_w_vgs_0365_vsb_0500_ohm_um = $&r_on_w"
.endc
.end
