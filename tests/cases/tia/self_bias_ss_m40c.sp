* self-biased inverter, 3 fingers a device (nmos 2 um, pmos 4 um), L = 0.25 um, ss, -40 C, 1.08 V
.lib cornerMOSlv.lib mos_ss
.temp -40
Vdd vdd 0 1.08
XMn x x 0 0 sg13_lv_nmos w=6u l=0.25u ng=3
XMp x x vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3
.control
set num_threads=1
op
let v_m = v(x)
let i_d = -i(vdd)
echo "v_m_v = $&v_m"
echo "i_d_a = $&i_d"
.endc
.end
