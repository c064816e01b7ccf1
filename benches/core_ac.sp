* core_ac: admittance of far_core at the trimmed code
* ============================================================================
* core_ac.sp                 core admittance, 100 Hz to 100 MHz
* ============================================================================
.include benches/inc/core_rig.cir

.control
set num_threads=1

* ---- code for 200 kOhm -------------------------------------------------------
source benches/inc/find_code.ctl
echo "code = $&code"

* ---- Y(f) = I(X) / (V(X) - V(Y)) at the pins, three biases -------------------
* Vsw's AC drives X and Y in antiphase
alter vsw ac = 1
alter vsw dc = 0
ac dec 20 100 100e6
let y = i(vax) / (v(x) - v(y))
wrdata y_0.txt y
alter vsw dc = 0.15
ac dec 20 100 100e6
let y = i(vax) / (v(x) - v(y))
wrdata y_p150.txt y
alter vsw dc = -0.15
ac dec 20 100 100e6
let y = i(vax) / (v(x) - v(y))
wrdata y_m150.txt y
.endc
.end
