* core_rail: regulated core supply for the TIA's inverters
* A replica of the unit inverter on VCORE is held to a constant-gm reference
* by a gate driver on a PMOS pass device from VDD. At the slow corners the
* replica cannot reach it, so the pass gate falls to VSS and R_on sets the drop.
.subckt core_rail VDD VCORE VSS pass_fingers=40

* replica of the unit inverter
XMrep_n vm vm VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMrep_p vm vm VCORE VCORE sg13_lv_pmos w=4u l=0.25u ng=1

* constant-gm reference
XMb1 d1 nb1 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMc1 nb1 nc d1 VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMb2 d2 nb1 nr VSS sg13_lv_nmos w=8u l=0.25u ng=4
XMc2 pb nc d2 VSS sg13_lv_nmos w=2u l=0.25u ng=1
XR_b nr VSS VSS rppd w=1u l=12u b=0
XMp1 nb1 pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMp2 pb pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* cascode bias
XMp4 nc pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMcb nc nc VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* start-up
XMsu1 pb su nb1 VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMsu2 su nb1 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMsu3 su VSS VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* current comparison
XMref a pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMsense a vm VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1

* gate driver
XMdrv b a VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2
XMload b pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* Miller compensation
XC_c a z cap_cmim w=25u l=25u m=8
XR_z z b VSS rppd w=1u l=20u b=0

* pass device and decoupling
XMpass VCORE b VDD VDD sg13_lv_pmos w={10u*pass_fingers} l=0.13u ng={pass_fingers}
XC_dec VCORE VSS cap_cmim w=25u l=25u m=40
.ends
