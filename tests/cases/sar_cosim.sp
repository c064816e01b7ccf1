* sar_cosim: far_sar through d_cosim against an ideal comparison
* ============================================================================
* sar_cosim.sp               the search logic's bridges and port order
* ============================================================================
* Ideal sources are right here: this case tests the logic's plumbing, never the IP.

.param vdd=1.8 target=25 offset=0 core=0 unit=0.5

Vdd vdd 0 {vdd}

* ---- clock and enable --------------------------------------------------------
* rising CLK edges at 0.5, 1.5, ... us; EN rises at 2 us
Vclk clk 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Ven  en  0 PWL(0 0 2u 0 2.001u {vdd})

* ---- the search logic --------------------------------------------------------
.model sar d_cosim simulation="build/rtl/far_sar_cosim.so" delay=1n
* din  = [cmp en clk]
* dout = [n5..n0 nulling cmp_en ph trim sat done c5..c0]
Asar [cmp_d en_d clk_d]
+    [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cmpen_d ph_d trim_d sat_d done_d
+     c5_d c4_d c3_d c2_d c1_d c0_d] sar

.model abr adc_bridge in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
Ain  [clk en] [clk_d en_d] abr
Aout [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cmpen_d ph_d trim_d sat_d done_d
+     c5_d c4_d c3_d c2_d c1_d c0_d]
+    [n5 n4 n3 n2 n1 n0 nulling cmpen ph trim sat done c5 c4 c3 c2 c1 c0] dbr

* ---- codes as numbers --------------------------------------------------------
Bcode code 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)) / {vdd}
Bnull null 0 V = (v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5)) / {vdd}

* ---- comparator inputs -------------------------------------------------------
* Currents in LSB. The resistor reads as its code, IREF as target + 0.5. The core's offset at
* v = 0 (core) enters INA in all three searches, less the null's (31.5 - null) * unit; the
* comparator's (offset) is added to INA.
* null: INA = the offset left; search +: INA = resistor, INB = IREF; search -: INA = IREF
Bres res 0 V = {core} + (31.5 - v(null)) * {unit}
Bina ina 0 V = v(nulling) > {vdd/2} ? v(res) : (v(ph) < {vdd/2} ? v(code) + v(res) : {target + 0.5} + v(res))
Binb inb 0 V = v(nulling) > {vdd/2} ? 0 : (v(ph) < {vdd/2} ? {target + 0.5} : v(code))

* ---- comparator: decided at CLK fall under CMP_EN, held between --------------
Bdec dec 0 V = (v(ina) + {offset} > v(inb)) ? {vdd} : 0
Adec [dec] [dec_d] abr
.model and2 d_and rise_delay=1n fall_delay=1n input_load=1f
Astb [~clk_d cmpen_d] strobe_d and2
.model latch d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n
Acmp dec_d strobe_d NULL NULL cmp_d NULL latch

* run from the project's top after `make cosim`:
*   ngspice -b -D target=25 -D offset=0 -D core=0 tests/cases/sar_cosim.sp
.control
set num_threads=1
if $?target
  alterparam target = $target
end
if $?offset
  alterparam offset = $offset
end
if $?core
  alterparam core = $core
end
reset
save code null done sat trim ph nulling cmpen
tran 10n 40u 0 10n

* ---- figures: a figure not found stops the run -------------------------------
let n = length(time)
let i = 0
let t_done = -1
while i < n
  if v(done)[i] > 0.9
    let t_done = time[i]
    break
  end
  let i = i + 1
end
if t_done < 0
  echo "error: done never rose"
  quit 1
end
let done_us = (t_done - 2u) * 1e6
let code_f = v(code)[n - 1]
let null_f = v(null)[n - 1]
let sat_f = v(sat)[n - 1] / 1.8
let trim_f = v(trim)[n - 1] / 1.8
let cmpen_f = v(cmpen)[n - 1] / 1.8
meas tran code_pre find v(code) at=0.3u
meas tran null_pre find v(null) at=0.3u
meas tran nulling_mid find v(nulling) at=12u
meas tran code_null find v(code) at=15u
meas tran nulling_after find v(nulling) at=20u
meas tran trim_mid find v(trim) at=20u
meas tran ph_mid find v(ph) at=30u
echo "code = $&code_f"
echo "null = $&null_f"
echo "done_us = $&done_us"
echo "sat = $&sat_f"
echo "trim_end = $&trim_f"
echo "cmpen_end = $&cmpen_f"
echo "code_pre = $&code_pre"
echo "null_pre = $&null_pre"
echo "nulling_mid = $&nulling_mid"
echo "code_null = $&code_null"
echo "nulling_after = $&nulling_after"
echo "trim_mid = $&trim_mid"
echo "ph_mid = $&ph_mid"
quit 0
.endc
.end
