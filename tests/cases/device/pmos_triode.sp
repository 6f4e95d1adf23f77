* sg13_lv_pmos, 3 fingers of 4 um, L = 0.5 um: R_on at |V_DS| = 10 mV, |V_GS| = 0.7 V, |V_SB| = 0.6 V
.lib cornerMOSlv.lib mos_tt
.temp 27

Vs s 0 dc 0
Vg g 0 dc -0.7
Vd d 0 dc -0.01
Vb b 0 dc 0.6
XM1 d g s b sg13_lv_pmos w=12u l=0.5u ng=3

.control
set num_threads=1
* The drain current leaves the source node through Vs, so I_D = -i(Vs).
op
let r_on_ohm = 0.01 / -vs#branch
echo "r_on_ohm = $&r_on_ohm"
.endc
.end
