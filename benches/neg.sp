* neg: far_top trims with NEG high, then -R and +R at the pins
* ============================================================================
* neg.sp                     negative mode: trim and staircases
* ============================================================================
.param ten=7u

* ---- supplies, power-on reset and clock ---------------------------------------------
Vdd   vdd   0 PWL(0 0 5u {vdd})
Vddb  vddb  0 {vdd}
Ven   enp   0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Ren   enp   en 1k
Vck   ckp   0 PULSE(0 {vdd} 5u 2n 2n 498n 1u)
Rck   ckp   clk 1k

* ---- NEG: high from power-up, low at 67 us, high again at 89 us ---------------------
Vng   ngp   0 PWL(0 0 5u {vdd} 67u {vdd} 67.002u 0 89u 0 89.002u {vdd})
Rng   ngp   neg 1k

* ---- IBIAS, IREF: 1.0 uA with 1 GOhm ------------------------------------------------
Ibias vddb  ibias 1u
Rbo   ibias 0 1G
Iref  vddb  iref 1u
Rro   iref  0 1G

* ---- bench levels through 1 kOhm ------------------------------------------------------
Vhi   hip   0 1.0
Rhi   hip   vhi 1k
Vlo   lop   0 0.8
Rlo   lop   vlo 1k

* ---- the filter on the pins: 1 nF each, the staircases behind 1 kOhm ------------------
* -200 ... +200 mV in 9 steps, read 1.9 us into each: from 46 us with NEG high, from 68 us with NEG
* low. The first step lasts 4 us, so that its eight times larger jump has decayed through the
* 1 us filter to the others' slope by the reading: the pins' capacitive current is then one offset
* for all nine points, and bends no fit.
Vxs   xs    0 PWL(0 0.9 46u 0.9 46.02u 0.8 50u 0.8 50.02u 0.825 52u 0.825 52.02u 0.85 54u 0.85 54.02u
+ 0.875 56u 0.875 56.02u 0.9 58u 0.9 58.02u 0.925 60u 0.925 60.02u 0.95 62u 0.95 62.02u 0.975 64u 0.975
+ 64.02u 1 66u 1 66.02u 0.9 68u 0.9 68.02u 0.8 72u 0.8 72.02u 0.825 74u 0.825 74.02u 0.85 76u 0.85
+ 76.02u 0.875 78u 0.875 78.02u 0.9 80u 0.9 80.02u 0.925 82u 0.925 82.02u 0.95 84u 0.95 84.02u 0.975 86u
+ 0.975 86.02u 1 88u 1 88.02u 0.9)
Vys   ys    0 PWL(0 0.9 46u 0.9 46.02u 1 50u 1 50.02u 0.975 52u 0.975 52.02u 0.95 54u 0.95 54.02u 0.925
+ 56u 0.925 56.02u 0.9 58u 0.9 58.02u 0.875 60u 0.875 60.02u 0.85 62u 0.85 62.02u 0.825 64u 0.825 64.02u
+ 0.8 66u 0.8 66.02u 0.9 68u 0.9 68.02u 1 72u 1 72.02u 0.975 74u 0.975 74.02u 0.95 76u 0.95 76.02u 0.925
+ 78u 0.925 78.02u 0.9 80u 0.9 80.02u 0.875 82u 0.875 82.02u 0.85 84u 0.85 84.02u 0.825 86u 0.825 86.02u
+ 0.8 88u 0.8 88.02u 0.9)
Rxs   xs    xf 1k
Rys   ys    yf 1k
Cxf   xf    0 1n
Cyf   yf    0 1n
* ammeters at the pins
Vix   xf    x 0
Viy   yf    y 0

* ---- far_top ---------------------------------------------------------------------------
.model far_sar_cosim d_cosim simulation="$ROOT/build/rtl/far_sar_cosim.so" delay=0.5n
.include cells/far_top.spice
Xdut  x y ibias iref vhi vlo clk en neg done sat c0 c1 c2 c3 c4 c5 n0 n1 n2 n3 n4 n5 vdd 0 far_top
* next stages of the logic outputs
Xl0   c0   0 0 vddb vddb l0 sky130_fd_sc_hd__inv_1
Xl1   c1   0 0 vddb vddb l1 sky130_fd_sc_hd__inv_1
Xl2   c2   0 0 vddb vddb l2 sky130_fd_sc_hd__inv_1
Xl3   c3   0 0 vddb vddb l3 sky130_fd_sc_hd__inv_1
Xl4   c4   0 0 vddb vddb l4 sky130_fd_sc_hd__inv_1
Xl5   c5   0 0 vddb vddb l5 sky130_fd_sc_hd__inv_1
Xld   done 0 0 vddb vddb ld sky130_fd_sc_hd__inv_1
Xls   sat  0 0 vddb vddb ls sky130_fd_sc_hd__inv_1
Xm0   n0   0 0 vddb vddb m0 sky130_fd_sc_hd__inv_1
Xm1   n1   0 0 vddb vddb m1 sky130_fd_sc_hd__inv_1
Xm2   n2   0 0 vddb vddb m2 sky130_fd_sc_hd__inv_1
Xm3   n3   0 0 vddb vddb m3 sky130_fd_sc_hd__inv_1
Xm4   n4   0 0 vddb vddb m4 sky130_fd_sc_hd__inv_1
Xm5   n5   0 0 vddb vddb m5 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ---- results, in the const plot before the first analysis ------------------------------
let vs = 0
let code_f = -1
let null_f = -1
let k = 0
let tk = 0
save v(vddb) v(x) v(y) i(vix) i(vdd) v(en) v(neg) v(done) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(xdut.fwd) v(xdut.fwdb) v(xdut.rev) v(xdut.revb)
+

* ---- power-up, trim with NEG high, both staircases -------------------------------------
tran 5n 90u 0 20n uic
let vs[0] = v(vddb)[length(v(vddb)) - 1]
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - t_en)*1e6
echo "done_us = $&done_us"
meas tran c0f find v(c0) at=46u
meas tran c1f find v(c1) at=46u
meas tran c2f find v(c2) at=46u
meas tran c3f find v(c3) at=46u
meas tran c4f find v(c4) at=46u
meas tran c5f find v(c5) at=46u
meas tran satf find v(sat) at=46u
let code_f[0] = floor((c0f + 2*c1f + 4*c2f + 8*c3f + 16*c4f + 32*c5f)/vs + 0.5)
let sat_f = floor(satf/vs + 0.5)
echo "code = $&code_f"
echo "sat = $&sat_f"
meas tran n0f find v(n0) at=46u
meas tran n1f find v(n1) at=46u
meas tran n2f find v(n2) at=46u
meas tran n3f find v(n3) at=46u
meas tran n4f find v(n4) at=46u
meas tran n5f find v(n5) at=46u
let null_f[0] = floor((n0f + 2*n1f + 4*n2f + 8*n3f + 16*n4f + 32*n5f)/vs + 0.5)
echo "null_code = $&null_f"

* the mode reached from DONE: the crossed pair on, the straight pair off
meas tran revf find v(xdut.rev) at=46u
meas tran fwdf find v(xdut.fwd) at=46u
let neg_on = floor(revf/vs + 0.5) - floor(fwdf/vs + 0.5)
echo "neg_on = $&neg_on"
meas tran iddn avg i(vdd) from=43u to=46u
let neg_idd_ua = -iddn*1e6
echo "neg_idd_ua = $&neg_idd_ua"

* each step's pin voltage and current, 1.9 us into the step
let vd = v(x) - v(y)
let ix = i(vix)
let k[0] = 0
repeat 9
  let tk[0] = 49.9e-6 + 2e-6*k
  meas tran vdk find vd at=$&tk
  meas tran ixk find ix at=$&tk
  echo "$&k $&vdk $&k $&ixk" >> neg_stair.txt
  let tk[0] = 71.9e-6 + 2e-6*k
  meas tran vdk find vd at=$&tk
  meas tran ixk find ix at=$&tk
  echo "$&k $&vdk $&k $&ixk" >> pos_stair.txt
  let k[0] = k + 1
end

* break before make, at mid-rail: NEG low (crossed pair off, then straight on) and high
let vh = vs/2
meas tran t_rvoff when v(xdut.revb)=$&vh rise=1 td=66.5u
meas tran t_fwon when v(xdut.fwd)=$&vh rise=1 td=66.5u
meas tran t_fwoff when v(xdut.fwdb)=$&vh rise=1 td=88.5u
meas tran t_rvon when v(xdut.rev)=$&vh rise=1 td=88.5u
let bbm_down_ns = (t_fwon - t_rvoff)*1e9
let bbm_up_ns = (t_rvon - t_fwoff)*1e9
echo "bbm_down_ns = $&bbm_down_ns"
echo "bbm_up_ns = $&bbm_up_ns"

quit 0
.endc
.end
