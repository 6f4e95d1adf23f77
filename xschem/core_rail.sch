v {xschem version=3.4.7 file_version=1.2
* core_rail: the regulated core supply VCORE of the TIA's inverters, from VDD.
* Sizes are read from design/tia.sizes.tcl at netlist time (xschem/netlist.sh sources it).
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M_rep_n
l="tcleval([dict get $::tia_sizes rail_rep_n l]u)"
w="tcleval([dict get $::tia_sizes rail_rep_n w]u)"
ng="tcleval([dict get $::tia_sizes rail_rep_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l1 sig_type=std_logic lab=vm}
C {lab_pin.sym} 80 300 0 0 {name=l2 sig_type=std_logic lab=vm}
C {lab_pin.sym} 120 330 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M_rep_p
l="tcleval([dict get $::tia_sizes rail_rep_p l]u)"
w="tcleval([dict get $::tia_sizes rail_rep_p w]u)"
ng="tcleval([dict get $::tia_sizes rail_rep_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=l5 sig_type=std_logic lab=vm}
C {lab_pin.sym} 80 100 0 0 {name=l6 sig_type=std_logic lab=vm}
C {lab_pin.sym} 120 70 0 1 {name=l7 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 120 100 0 1 {name=l8 sig_type=std_logic lab=VCORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=M_sense
l="tcleval([dict get $::tia_sizes rail_sense l]u)"
w="tcleval([dict get $::tia_sizes rail_sense w]u)"
ng="tcleval([dict get $::tia_sizes rail_sense ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 270 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 330 300 0 0 {name=l10 sig_type=std_logic lab=vm}
C {lab_pin.sym} 370 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M_b1
l="tcleval([dict get $::tia_sizes rail_b1 l]u)"
w="tcleval([dict get $::tia_sizes rail_b1 w]u)"
ng="tcleval([dict get $::tia_sizes rail_b1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 300 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=M_b2
l="tcleval([dict get $::tia_sizes rail_b2 l]u)"
w="tcleval([dict get $::tia_sizes rail_b2 w]u)"
ng="tcleval([dict get $::tia_sizes rail_b2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 270 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 830 300 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 870 330 0 1 {name=l19 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 870 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M_p1
l="tcleval([dict get $::tia_sizes rail_mirror l]u)"
w="tcleval([dict get $::tia_sizes rail_mirror w]u)"
ng="tcleval([dict get $::tia_sizes rail_mirror ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 70 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 100 0 0 {name=M_p2
l="tcleval([dict get $::tia_sizes rail_mirror l]u)"
w="tcleval([dict get $::tia_sizes rail_mirror w]u)"
ng="tcleval([dict get $::tia_sizes rail_mirror ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 130 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 830 100 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 870 70 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 100 0 0 {name=M_ref
l="tcleval([dict get $::tia_sizes rail_ref l]u)"
w="tcleval([dict get $::tia_sizes rail_ref w]u)"
ng="tcleval([dict get $::tia_sizes rail_ref ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 130 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 330 100 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 370 70 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M_drv
l="tcleval([dict get $::tia_sizes rail_drv l]u)"
w="tcleval([dict get $::tia_sizes rail_drv w]u)"
ng="tcleval([dict get $::tia_sizes rail_drv ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 270 0 1 {name=l33 sig_type=std_logic lab=g}
C {lab_pin.sym} 1080 300 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M_load
l="tcleval([dict get $::tia_sizes rail_mirror l]u)"
w="tcleval([dict get $::tia_sizes rail_mirror w]u)"
ng="tcleval([dict get $::tia_sizes rail_mirror ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 130 0 1 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 1080 100 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 70 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M_pass
l="tcleval([dict get $::tia_sizes rail_pass l]u)"
w="tcleval([dict get $::tia_sizes rail_pass w]u)"
ng="tcleval([dict get $::tia_sizes rail_pass ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 130 0 1 {name=l41 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1580 100 0 0 {name=l42 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 70 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M_su1
l="tcleval([dict get $::tia_sizes rail_su1 l]u)"
w="tcleval([dict get $::tia_sizes rail_su1 w]u)"
ng="tcleval([dict get $::tia_sizes rail_su1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=l46 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 600 0 0 {name=M_su2
l="tcleval([dict get $::tia_sizes rail_su2 l]u)"
w="tcleval([dict get $::tia_sizes rail_su2 w]u)"
ng="tcleval([dict get $::tia_sizes rail_su2 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 570 0 1 {name=l49 sig_type=std_logic lab=su}
C {lab_pin.sym} 830 600 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 870 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 450 0 0 {name=M_su3
l="tcleval([dict get $::tia_sizes rail_su3 l]u)"
w="tcleval([dict get $::tia_sizes rail_su3 w]u)"
ng="tcleval([dict get $::tia_sizes rail_su3 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 480 0 1 {name=l53 sig_type=std_logic lab=su}
C {lab_pin.sym} 830 450 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 420 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 450 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 850 800 0 0 {name=R_ref
w="tcleval([dict get $::tia_sizes rail_rref w]e-6)"
l="tcleval([dict get $::tia_sizes rail_rref l]e-6)"
model=rppd
body=VSS
spiceprefix=X
b="tcleval([dict get $::tia_sizes rail_rref b])"
m=1
}
C {lab_pin.sym} 850 770 0 0 {name=l57 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 850 830 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=R_z
w="tcleval([dict get $::tia_sizes rail_rz w]e-6)"
l="tcleval([dict get $::tia_sizes rail_rz l]e-6)"
model=rppd
body=VSS
spiceprefix=X
b="tcleval([dict get $::tia_sizes rail_rz b])"
m=1
}
C {lab_pin.sym} 1100 770 0 0 {name=l59 sig_type=std_logic lab=z}
C {lab_pin.sym} 1100 830 0 0 {name=l60 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cmim.sym} 1350 800 0 0 {name=C_c
model=cap_cmim
w="tcleval([dict get $::tia_sizes rail_cc w]e-6)"
l="tcleval([dict get $::tia_sizes rail_cc l]e-6)"
m="tcleval([dict get $::tia_sizes rail_cc m])"
spiceprefix=X
}
C {lab_pin.sym} 1350 770 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 1350 830 0 0 {name=l62 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C_dec
model=cap_cmim
w="tcleval([dict get $::tia_sizes rail_cdec w]e-6)"
l="tcleval([dict get $::tia_sizes rail_cdec l]e-6)"
m="tcleval([dict get $::tia_sizes rail_cdec m])"
spiceprefix=X
}
C {lab_pin.sym} 1600 770 0 0 {name=l63 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1600 830 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 -60 0 1 {name=p2 lab=VCORE}
C {iopin.sym} -100 -20 0 1 {name=p3 lab=VSS}
C {iopin.sym} -100 20 0 1 {name=p4 lab=NREF}
C {iopin.sym} -100 60 0 1 {name=p5 lab=NB}
T {replica of the unit inverter on VCORE (rail_rep_n, rail_rep_p) and the sense device (rail_sense), both in unit fingers} 100 -170 0 0 0.3 0.3 {}
T {constant-gm reference: rail_b1, rail_b2 (four times wider), R_ref in rppd from NREF to VSS, pmos mirror rail_mirror; M_ref sources twice I_ref into a} 100 -140 0 0 0.3 0.3 {}
T {a falls when the replica draws more than its share; the driver M_drv then lets g rise and the pass device M_pass gives less} 100 -110 0 0 0.3 0.3 {}
T {start-up: M_su3 pulls su high while nb is low, M_su1 then pulls pb down; once nb rises M_su2 turns M_su1 off} 100 -80 0 0 0.3 0.3 {}
T {Miller compensation C_c with the zero resistor R_z from a to g; decoupling C_dec on VCORE} 100 -50 0 0 0.3 0.3 {}
