v {xschem version=3.4.7 file_version=1.2
* Regulated core rail of the TIA: VCORE from VDD, held by a replica of the unit inverter.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xrail"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 60 0 80 0 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VCORE dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=NREF dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=NB dir=inout}
T {@symname} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 30 0 0 0.2 0.2 {}
T {VDD} 3 -48 0 0 0.15 0.15 {}
T {VCORE} 55 -6 0 1 0.15 0.15 {}
T {VSS} 3 35 0 0 0.15 0.15 {}
T {NREF} -55 -6 0 0 0.15 0.15 {}
T {NB} -55 24 0 0 0.15 0.15 {}
