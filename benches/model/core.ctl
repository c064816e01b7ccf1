* ============================================================================
* core.ctl                   model: the transistors' R at two codes
* ============================================================================
* the transistors' R: the core rig (benches/inc/core_rig.cir: far_core + far_dac + far_bias, DH on),
* the code for 200 kOhm by bisection (benches/inc/find_code.ctl), then the +-200 mV sweep at that code
* and at the mid code 32; the fits at the pins are made by the driver (meas/fit.py).
source @ROOT@/benches/inc/find_code.ctl
echo "core_code = $&code"
echo "core_r_bisect_kohm = $&rk"
dc vsw -0.2 0.2 0.01
let vd = v(x) - v(y)
let ix = i(vax)
wrdata core_trim.txt vd ix
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = $&vs
dc vsw -0.2 0.2 0.01
let vd = v(x) - v(y)
let ix = i(vax)
wrdata core_mid.txt vd ix
