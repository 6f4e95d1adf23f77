* unit_inverter_tt.sp: one-finger inverter unit (nmos 2 um, pmos 4 um, L = 0.25 um)
* held at V_M, tt, 27 C, 1.2 V: gm and gds from 1 mV steps, capacitances from
* the imaginary part of the admittances at 100 MHz. Run: doc/runs/run.sh unit_inverter_tt.sp
.lib cornerMOSlv.lib mos_tt
.param vm=0.544192
Vdd vdd 0 1.2
Vin g 0 {vm} ac 0
Vout d 0 {vm} ac 0
XMn d g 0 0 sg13_lv_nmos w=2u l=0.25u ng=1
XMp d g vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1
.control
set num_threads=1
op
let i0 = i(vout)
set i0_a = "$&i0"
let idd_unit = abs(i(vdd))
echo "idd_unit_a = $&idd_unit"
alter vin dc = 0.545192
op
* ngspice counts a source's current into its + node: magnitudes are printed
let gm_unit = abs(i(vout) - $i0_a) / 0.001
echo "gm_unit_s = $&gm_unit"
alter vin dc = 0.544192
alter vout dc = 0.545192
op
let gds_unit = abs(i(vout) - $i0_a) / 0.001
echo "gds_unit_s = $&gds_unit"
alter vout dc = 0.544192
alter vin ac = 1
ac lin 1 100meg 100meg
let cin = abs(imag(i(vin)) / (2*pi*1e8))
let cgd = abs(imag(i(vout)) / (2*pi*1e8))
echo "c_in_unit_f = $&cin"
echo "c_gd_unit_f = $&cgd"
alter vin ac = 0
alter vout ac = 1
ac lin 1 100meg 100meg
let cout = abs(imag(i(vout)) / (2*pi*1e8))
echo "c_out_unit_f = $&cout"
.endc
.end
