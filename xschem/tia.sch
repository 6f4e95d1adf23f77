v {xschem version=3.4.7 file_version=1.2
* tia: adaptive inverter-based shunt-feedback TIA (woosize), IHP SG13G2.
* Every size is read from design/tia.sizes.tcl at netlist time (xschem/netlist.sh
* sources it); open by hand with: xschem --tcl {source design/tia.sizes.tcl} xschem/tia.sch
}
G {}
K {}
V {}
S {}
E {}
N 100 -180 1420 -180 {lab=VCORE}
N 100 180 1420 180 {lab=VSS}
C {lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 100 180 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M_inv1_p
l="tcleval([dict get $::tia_sizes inv1_p l]u)"
w="tcleval([dict get $::tia_sizes inv1_p w]u)"
ng="tcleval([dict get $::tia_sizes inv1_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M_inv1_n
l="tcleval([dict get $::tia_sizes inv1_n l]u)"
w="tcleval([dict get $::tia_sizes inv1_n w]u)"
ng="tcleval([dict get $::tia_sizes inv1_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -100 180 0 {lab=IN}
N 180 0 180 100 {lab=IN}
N 220 -70 220 0 {lab=N1}
N 220 0 220 70 {lab=N1}
N 140 0 180 0 {lab=IN}
C {lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=IN}
N 220 0 260 0 {lab=N1}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=N1}
N 220 -130 220 -180 {lab=VCORE}
N 220 130 220 180 {lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l5 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 220 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=M_load1_p
l="tcleval([dict get $::tia_sizes load1_p l]u)"
w="tcleval([dict get $::tia_sizes load1_p w]u)"
ng="tcleval([dict get $::tia_sizes load1_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M_load1_n
l="tcleval([dict get $::tia_sizes load1_n l]u)"
w="tcleval([dict get $::tia_sizes load1_n w]u)"
ng="tcleval([dict get $::tia_sizes load1_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 430 -100 430 0 {lab=N1}
N 430 0 430 100 {lab=N1}
N 470 -70 470 0 {lab=N1}
N 470 0 470 70 {lab=N1}
N 430 0 470 0 {lab=N1}
N 470 0 510 0 {lab=N1}
C {lab_pin.sym} 510 0 0 1 {name=l7 sig_type=std_logic lab=N1}
N 470 -130 470 -180 {lab=VCORE}
N 470 130 470 180 {lab=VSS}
C {lab_pin.sym} 470 -100 0 1 {name=l8 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 470 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=M_inv2_p
l="tcleval([dict get $::tia_sizes inv2_p l]u)"
w="tcleval([dict get $::tia_sizes inv2_p w]u)"
ng="tcleval([dict get $::tia_sizes inv2_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M_inv2_n
l="tcleval([dict get $::tia_sizes inv2_n l]u)"
w="tcleval([dict get $::tia_sizes inv2_n w]u)"
ng="tcleval([dict get $::tia_sizes inv2_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 730 -100 730 0 {lab=N1}
N 730 0 730 100 {lab=N1}
N 770 -70 770 0 {lab=N2}
N 770 0 770 70 {lab=N2}
N 690 0 730 0 {lab=N1}
C {lab_pin.sym} 690 0 0 0 {name=l10 sig_type=std_logic lab=N1}
N 770 0 810 0 {lab=N2}
C {lab_pin.sym} 810 0 0 1 {name=l11 sig_type=std_logic lab=N2}
N 770 -130 770 -180 {lab=VCORE}
N 770 130 770 180 {lab=VSS}
C {lab_pin.sym} 770 -100 0 1 {name=l12 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 770 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -100 0 0 {name=M_inv3_p
l="tcleval([dict get $::tia_sizes inv3_p l]u)"
w="tcleval([dict get $::tia_sizes inv3_p w]u)"
ng="tcleval([dict get $::tia_sizes inv3_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=M_inv3_n
l="tcleval([dict get $::tia_sizes inv3_n l]u)"
w="tcleval([dict get $::tia_sizes inv3_n w]u)"
ng="tcleval([dict get $::tia_sizes inv3_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1030 -100 1030 0 {lab=N2}
N 1030 0 1030 100 {lab=N2}
N 1070 -70 1070 0 {lab=OUT}
N 1070 0 1070 70 {lab=OUT}
N 990 0 1030 0 {lab=N2}
C {lab_pin.sym} 990 0 0 0 {name=l14 sig_type=std_logic lab=N2}
N 1070 0 1110 0 {lab=OUT}
C {lab_pin.sym} 1110 0 0 1 {name=l15 sig_type=std_logic lab=OUT}
N 1070 -130 1070 -180 {lab=VCORE}
N 1070 130 1070 180 {lab=VSS}
C {lab_pin.sym} 1070 -100 0 1 {name=l16 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1070 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M_load3_p
l="tcleval([dict get $::tia_sizes load3_p l]u)"
w="tcleval([dict get $::tia_sizes load3_p w]u)"
ng="tcleval([dict get $::tia_sizes load3_p ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M_load3_n
l="tcleval([dict get $::tia_sizes load3_n l]u)"
w="tcleval([dict get $::tia_sizes load3_n w]u)"
ng="tcleval([dict get $::tia_sizes load3_n ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 -100 1280 0 {lab=OUT}
N 1280 0 1280 100 {lab=OUT}
N 1320 -70 1320 0 {lab=OUT}
N 1320 0 1320 70 {lab=OUT}
N 1280 0 1320 0 {lab=OUT}
N 1320 0 1360 0 {lab=OUT}
C {lab_pin.sym} 1360 0 0 1 {name=l18 sig_type=std_logic lab=OUT}
N 1320 -130 1320 -180 {lab=VCORE}
N 1320 130 1320 180 {lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l19 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1320 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M_GF
l="tcleval([dict get $::tia_sizes mgf l]u)"
w="tcleval([dict get $::tia_sizes mgf w]u)"
ng="tcleval([dict get $::tia_sizes mgf ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 400 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 430 0 1 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 450 400 0 0 {name=R_G0
w="tcleval([dict get $::tia_sizes rg0 w]e-6)"
l="tcleval([dict get $::tia_sizes rg0 l]e-6)"
model=rppd
body=VSS
spiceprefix=X
b="tcleval([dict get $::tia_sizes rg0 b])"
m=1
format="@series_units"
series_units="tcleval([apply \{\{name size\} \{
  set n [dict get $size units]
  if \{$n < 1\} \{error [format \{%s: units %s is under 1\} $name $n]\}
  set a [xschem instance_net $name P]
  set lines \{\}
  for \{set k 1\} \{$k <= $n\} \{incr k\} \{
    set b [expr \{$k == $n ? [xschem instance_net $name M] : [format N_%s_%d $name $k]\}]
    lappend lines [format \{%s%s_%d %s %s %s %s w=%se-6 l=%se-6 m=1 b=%s\} [xschem getprop instance $name spiceprefix] $name $k $a $b [xschem getprop instance $name body] [xschem getprop instance $name model] [dict get $size w] [dict get $size l] [dict get $size b]]
    set a $b
  \}
  join $lines [format %c 10]
\}\} R_G0 [dict get $::tia_sizes rg0]])"
}
C {lab_pin.sym} 450 370 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 450 430 0 0 {name=l26 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M_LF
l="tcleval([dict get $::tia_sizes mlf l]u)"
w="tcleval([dict get $::tia_sizes mlf w]u)"
ng="tcleval([dict get $::tia_sizes mlf ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 370 0 1 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 730 400 0 0 {name=l28 sig_type=std_logic lab=VC}
C {lab_pin.sym} 770 430 0 1 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1050 400 0 0 {name=R_L0
w="tcleval([dict get $::tia_sizes rl0 w]e-6)"
l="tcleval([dict get $::tia_sizes rl0 l]e-6)"
model=rppd
body=VSS
spiceprefix=X
b="tcleval([dict get $::tia_sizes rl0 b])"
m=1
format="@series_units"
series_units="tcleval([apply \{\{name size\} \{
  set n [dict get $size units]
  if \{$n < 1\} \{error [format \{%s: units %s is under 1\} $name $n]\}
  set a [xschem instance_net $name P]
  set lines \{\}
  for \{set k 1\} \{$k <= $n\} \{incr k\} \{
    set b [expr \{$k == $n ? [xschem instance_net $name M] : [format N_%s_%d $name $k]\}]
    lappend lines [format \{%s%s_%d %s %s %s %s w=%se-6 l=%se-6 m=1 b=%s\} [xschem getprop instance $name spiceprefix] $name $k $a $b [xschem getprop instance $name body] [xschem getprop instance $name model] [dict get $size w] [dict get $size l] [dict get $size b]]
    set a $b
  \}
  join $lines [format %c 10]
\}\} R_L0 [dict get $::tia_sizes rl0]])"
}
C {lab_pin.sym} 1050 370 0 0 {name=l31 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1050 430 0 0 {name=l32 sig_type=std_logic lab=N1}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -60 -60 0 0 {name=p2 lab=OUT}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=VC}
C {iopin.sym} -100 20 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 60 0 1 {name=p5 lab=VSS}
C {iopin.sym} -100 100 0 1 {name=p6 lab=VCORE}
C {core_rail.sym} 1700 0 0 0 {name=xrail}
C {lab_pin.sym} 1700 -70 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1700 70 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1620 30 0 0 {name=l37 sig_type=std_logic lab=NB}
T {tia: three self-biased inverters on VCORE, the core rail's output; diode loads at N1 and OUT; R_GF = M_GF || R_G0 (OUT-IN), R_LF = M_LF || R_L0 (N2-N1), both set by VC} 100 -300 0 0 0.4 0.4 {}
T {sizes: design/tia.sizes.tcl, read at netlist time (tcleval); no size is typed here} 100 -260 0 0 0.3 0.3 {}
T {R_G0 and R_L0 are each a chain of 'units' rppd units in series (internal nodes N_R_G0_k, N_R_L0_k), so the resistor ratio follows the unit count} 100 500 0 0 0.3 0.3 {}
T {rppd body on VSS (the substrate): a local sub! node floats inside the subcircuit and leaves ngspice a singular matrix} 100 580 0 0 0.3 0.3 {}
T {M_GF and M_LF share L, finger width and V_GS, so R_LF / R_GF holds at every VC} 100 540 0 0 0.3 0.3 {}
