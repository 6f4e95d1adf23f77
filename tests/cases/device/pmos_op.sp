* sg13_lv_pmos, 3 fingers of 4 um, L = 0.25 um: I_D, gm, gds and capacitances at |V_GS| = |V_DS| = 0.6 V, |V_SB| = 0.3 V
.lib cornerMOSlv.lib mos_tt
.temp 27

Vs s 0 dc 0
Vg g 0 dc -0.6 ac 1
Vd d 0 dc -0.6
Vb b 0 dc 0.3
XM1 d g s b sg13_lv_pmos w=12u l=0.25u ng=3

.control
set num_threads=1
* bias point
* The drain current leaves the source node through Vs, so I_D = -i(Vs).
op
let i_d_a = -op1.vs#branch

* gm, gate stepped 1 mV each way
alter vg dc = -0.601
op
alter vg dc = -0.599
op
let gm_s = (op3.vs#branch - op2.vs#branch) / 2e-3
alter vg dc = -0.6

* gds, drain stepped 1 mV each way
alter vd dc = -0.601
op
alter vd dc = -0.599
op
let gds_s = (op5.vs#branch - op4.vs#branch) / 2e-3
alter vd dc = -0.6

* cgg from the gate current at 1 MHz
ac lin 1 1meg 1meg
let cgg_f = -imag(vg#branch) / (2 * pi * 1e6)

echo "i_d_a = $&op1.i_d_a"
echo "gm_s = $&op3.gm_s"
echo "gds_s = $&op5.gds_s"
echo "cgg_f = $&cgg_f"

* cdd from the drain current at 1 MHz
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let cdd_f = -imag(vd#branch) / (2 * pi * 1e6)
echo "cdd_f = $&cdd_f"
* cgd from the gate current of the same run
let cgd_f = imag(vg#branch) / (2 * pi * 1e6)
echo "cgd_f = $&cgd_f"
.endc
.end
