v {xschem version=3.4.7 file_version=1.2
* railop bench of the tia: VDD - VCORE, VCORE and the reference current in .op at the high-gain setting.
* Netlisted by make (xschem/netlist.sh, bench mode) to build/benches/railop.spice.
}
G {}
K {}
V {}
S {}
E {}
T {railop bench: .op of the core rail at the high-gain setting: drop_mv, vcore_v, iref_ua} 0 -320 0 0 0.4 0.4 {}
T {photodiode = Cpd + Iin (1 A ac into in, for the setting search); tia body from build/netlist/tia.spice} 0 -280 0 0 0.3 0.3 {}
C {tia.sym} 600 0 0 0 {name=x1}
N 490 0 510 0 {lab=in}
C {lab_pin.sym} 490 0 0 0 {name=l1 sig_type=std_logic lab=in}
N 690 0 710 0 {lab=out}
C {lab_pin.sym} 710 0 0 1 {name=l2 sig_type=std_logic lab=out}
N 600 -70 600 -90 {lab=vdd}
C {lab_pin.sym} 600 -90 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 600 70 600 90 {lab=vc}
C {lab_pin.sym} 600 90 0 0 {name=l4 sig_type=std_logic lab=vc}
N 560 70 560 90 {lab=vcore}
C {lab_pin.sym} 560 90 0 0 {name=l15 sig_type=std_logic lab=vcore}
N 640 70 640 100 {lab=0}
C {gnd.sym} 640 100 0 0 {name=l5 lab=0}
C {capa.sym} 400 50 0 0 {name=Cpd m=1 value=0.5p}
C {isource.sym} 300 50 2 0 {name=Iin value="dc 0 ac 1"}
N 300 20 300 0 {lab=in}
N 300 0 400 0 {lab=in}
N 400 0 400 20 {lab=in}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {gnd.sym} 300 80 0 0 {name=l7 lab=0}
C {gnd.sym} 400 80 0 0 {name=l8 lab=0}
C {capa.sym} 800 50 0 0 {name=Cl m=1 value=\{cl_load\}}
C {lab_pin.sym} 800 20 0 1 {name=l9 sig_type=std_logic lab=out}
C {gnd.sym} 800 80 0 0 {name=l10 lab=0}
C {vsource.sym} 100 -100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 -70 0 0 {name=l12 lab=0}
C {vsource.sym} 100 100 0 0 {name=Vvc value="dc 0.6" savecurrent=false}
C {lab_pin.sym} 100 70 0 0 {name=l13 sig_type=std_logic lab=vc}
C {gnd.sym} 100 130 0 0 {name=l14 lab=0}
T {reference current: Eref copies v(x1.nref) onto a copy of the cell's R_ref (rppd, sizes rail_rref); Vref reads its current} 900 -120 0 0 0.3 0.3 {}
C {vcvs.sym} 1000 100 0 0 {name=Eref value=1}
C {lab_pin.sym} 960 80 0 0 {name=l20 sig_type=std_logic lab=x1.nref}
C {gnd.sym} 960 120 0 0 {name=l21 lab=0}
C {gnd.sym} 1000 130 0 0 {name=l22 lab=0}
N 1000 70 1000 20 {lab=nref_copy}
N 1000 20 1100 20 {lab=nref_copy}
C {lab_pin.sym} 1050 20 0 0 {name=l25 sig_type=std_logic lab=nref_copy}
C {vsource.sym} 1100 50 0 0 {name=Vref value=0 savecurrent=false}
N 1100 80 1100 110 {lab=nref_meas}
C {lab_pin.sym} 1100 95 0 1 {name=l26 sig_type=std_logic lab=nref_meas}
C {sg13g2_pr/rppd.sym} 1100 140 0 0 {name=R_ref_copy
w="tcleval([dict get $::tia_sizes rail_rref w]e-6)"
l="tcleval([dict get $::tia_sizes rail_rref l]e-6)"
model=rppd
body=0
spiceprefix=X
b="tcleval([dict get $::tia_sizes rail_rref b])"
m=1
}
C {gnd.sym} 1100 170 0 0 {name=l23 lab=0}
C {code_shown.sym} 0 220 0 0 {name=PARAMS only_toplevel=true value="
* supply and load defaults; signoff sets its own per corner
.param vdd=1.2
.param cl_load=100f
"}
C {code_shown.sym} 300 220 0 0 {name=MODELS only_toplevel=true value="
* kit models for hand runs (signoff strips these and sets its corner)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 600 220 0 0 {name=CONTROL only_toplevel=true value="
* the cell from make netlist, then the bench's control script
.include ../netlist/tia.spice
.include ../../xschem/tb/railop.ctl
"}
