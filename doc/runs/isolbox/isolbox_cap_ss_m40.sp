* isolbox_cap_ss_m40.sp: capacitance an isolbox adds to its p-well's node
* at ss, -40 C, 1.08 V (p-well at 0.54 V), for the estimated M_GF (16 x 8.4 um)
* and M_LF (13.4 x 8.4 um) boxes with the ring on VDD or on the p-well, and
* the box of the Magic trial nmos_in_dnwell.tcl (6.03 x 8.33 um ring).
.lib cornerDIO.lib dio_ss
.option seed=1
.temp -40
Vdd vdd 0 1.08
Vgf gf 0 0.54 ac 1
Vlf lf 0 0.54 ac 1
Vgft gft 0 0.54 ac 1
Vtrial trial 0 0.54 ac 1
XD_GF gf vdd 0 isolbox w=16u l=8.4u
XD_LF lf vdd 0 isolbox w=13.4u l=8.4u
XD_GF_TIED gft gft 0 isolbox w=16u l=8.4u
XD_TRIAL trial vdd 0 isolbox w=6.03u l=8.33u
.control
set num_threads=1
ac lin 1 100meg 100meg
let c_gf = abs(imag(i(vgf))) / (2 * pi * 1e8) * 1e15
let c_lf = abs(imag(i(vlf))) / (2 * pi * 1e8) * 1e15
let c_gf_tied = abs(imag(i(vgft))) / (2 * pi * 1e8) * 1e15
echo "c_box_gf_ff = $&c_gf"
echo "c_box_lf_ff = $&c_lf"
echo "c_box_gf_ring_on_out_ff = $&c_gf_tied"
let c_trial = abs(imag(i(vtrial))) / (2 * pi * 1e8) * 1e15
echo "c_box_trial_ff = $&c_trial"
.endc
.end
