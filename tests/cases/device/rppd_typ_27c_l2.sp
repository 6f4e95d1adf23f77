* rppd, w = 1 um, l = 2 um, b = 0, res_typ, 27 C: R from a forced 20 uA
.lib cornerRES.lib res_typ
.temp 27

I1 0 a dc 20e-6
XR1 a 0 0 rppd w=1u l=2u b=0 m=1

.control
set num_threads=1
op
let r_ohm = v(a) / 20e-6
echo "r_ohm = $&r_ohm"
.endc
.end
