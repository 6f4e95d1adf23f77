* rail_step.sp: load-current step on the core rail with the TIA as load
.include corner.sp
.include cells.spice
.include core_rail.sp
.param vc_v={vdd/2}
.param step_ua=200

* supplies
Vdd vdd 0 {vdd}
Vvc vc 0 {vc_v}

* rail, load and step
Xrail vdd vcore 0 core_rail pass_fingers={pass_fingers}
Xtia in out vc vcore 0 tia
Istep vcore 0 pulse(0 {step_ua*1u} 2u 1n 1n 8u 20u)

.control
set num_threads=1
tran 1n 20u 0 2n
let vcore_mv = 1000 * v(vcore)
meas tran v_before find vcore_mv at=1.99u
meas tran v_low min vcore_mv from=2u to=10u
meas tran v_loaded find vcore_mv at=9.99u
meas tran v_high max vcore_mv from=10u to=20u
meas tran v_after find vcore_mv at=19.99u
let dip_mv = v_before - v_low
let overshoot_mv = v_high - v_after
let load_regulation_mv = v_before - v_loaded

* settling: last time outside a 1 mV band around the final value of each edge
let band_on = abs(vcore_mv - v_loaded) gt 1
let band_off = abs(vcore_mv - v_after) gt 1
let t = time
let t_on = t * band_on * (t gt 2e-6) * (t lt 10e-6)
let t_off = t * band_off * (t gt 10e-6)
let settle_on_ns = 1e9 * (vecmax(t_on) - 2e-6)
let settle_off_ns = 1e9 * (vecmax(t_off) - 10e-6)
echo "dip_mv = $&dip_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&load_regulation_mv"
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
wrdata step.txt vcore_mv
.endc
.end
