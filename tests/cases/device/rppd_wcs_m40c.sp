* rppd, w = 1 um, l = 1.665 um, b = 0, res_wcs, -40 C: R from a forced 20 uA
.lib cornerRES.lib res_wcs
.temp -40

I1 0 a dc 20e-6
XR1 a 0 0 rppd w=1u l=1.665u b=0 m=1

* the same resistor with both ends near V_M and its body at ground
Vm m 0 dc 0.55
I2 0 c dc 20e-6
XR2 c m 0 rppd w=1u l=1.665u b=0 m=1

.control
set num_threads=1
op
let r_ohm = v(a) / 20e-6
let r_at_vm_ohm = (v(c) - v(m)) / 20e-6
echo "r_ohm = $&r_ohm"
echo "r_at_vm_ohm = $&r_at_vm_ohm"
.endc
.end
