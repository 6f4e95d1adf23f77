v {xschem version=3.4.7 file_version=1.2
* prbs bench of the tia: the eye of a 2^7-1 PRBS at 1.25 Gb/s, 1 uA pulses, at the high- and low-gain settings; figures from woosize/lib/measure.tcl.
* Netlisted by make (xschem/netlist.sh, bench mode) to build/benches/prbs.spice.
}
G {}
K {}
V {}
S {}
E {}
T {prbs bench: 2^7-1 PRBS at 1.25 Gb/s, 1 uA pulses (Ipat, from the include), a noiseless run and one with Inoise; figures from woosize/lib/measure.tcl} 0 -320 0 0 0.4 0.4 {}
T {photodiode = Cpd + Ipat; Iin (1 A ac) for the setting search and .noise; Inoise sized from .noise} 0 -280 0 0 0.3 0.3 {}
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
C {isource.sym} 200 50 2 0 {name=Inoise value="trrandom(2 \{noise_ts_s\} 0 \{noise_sigma_a\} 0)"}
N 200 20 200 0 {lab=in}
N 200 0 300 0 {lab=in}
C {gnd.sym} 200 80 0 0 {name=l16 lab=0}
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
C {code_shown.sym} 0 220 0 0 {name=PARAMS only_toplevel=true value="
* supply and load defaults; signoff sets its own per corner
.param vdd=1.2
.param cl_load=100f
* the noise source: held for one long step of zero in the noiseless runs
.param noise_ts_s=1 noise_sigma_a=0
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
.include ../../xschem/tb/prbs7_pattern.spice
.include ../../xschem/tb/prbs.ctl
"}
