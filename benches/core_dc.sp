* core_dc: linearity of far_core at the trimmed code
* ============================================================================
* core_dc.sp                 core linearity over +-300 mV
* ============================================================================
.include benches/inc/core_rig.cir

.control
set num_threads=1
let s0 = 0
let smin = 1000

* ---- code for 200 kOhm -------------------------------------------------------
source benches/inc/find_code.ctl
echo "code = $&code"

* ---- supply current of each block at v = 0 (design review R1) ----------------
* the DAC's includes its outputs into the T_O diodes, far_bias's its 1 uA into the comparator's diode
alter vsw dc = 0
op
let idd_core_ua = -i(vdd)*1e6
let idd_dac_ua = -i(vddd)*1e6
let idd_bias_ua = -i(vddb)*1e6
echo "idd_core_ua = $&idd_core_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_bias_ua = $&idd_bias_ua"

* ---- operating points for the saturation margins (design review R9) ----------
show m : vds vdsat > sat_0.txt
alter vsw dc = 0.2
op
show m : vds vdsat > sat_p200.txt
alter vsw dc = -0.2
op
show m : vds vdsat > sat_m200.txt
alter vsw dc = 0
echo "r_bisect_kohm = $&rk"

* ---- differential sweep, +-300 mV in 10 mV steps -----------------------------
dc vsw -0.3 0.3 0.01
let vd = v(x) - v(y)
let ix = i(vax)
let s = v(xdut.xsq.s)
wrdata diff.txt vd ix s
* squarer's common source: at v = 0, lowest over +-200 mV
let s0[0] = s[30]*1000
let k[0] = 10
while k <= 50
  if s[k]*1000 < smin
    let smin[0] = s[k]*1000
  end
  let k[0] = k + 1
end
echo "s_mv = $&s0"
echo "s_min_mv = $&smin"

* ---- single-ended: Y at 0.9 V, X over 0.7-1.1 V ------------------------------
alter ex gain = 1
alter ey gain = 0
dc vsw -0.2 0.2 0.01
let vd = v(x) - v(y)
let ix = i(vax)
let s = v(xdut.xsq.s)
wrdata se.txt vd ix s
.endc
.end
