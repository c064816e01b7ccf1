* trim: the whole far_top powers up, trims itself, then a +-200 mV staircase
* ============================================================================
* trim.sp                    power-up trim of far_top, R at the pins
* ============================================================================
* uic: every node starts at 0 V, and the search is co-simulated (d_cosim). Each staircase step is
* read 1.9 us into it and fitted at the pins by meas/trim.py (design review R8).

* ---- supplies, power-on reset and clock ---------------------------------------
* EN low until 2 us after the 5 us ramp; CLK 1 MHz from 5 us, 2 ns edges
.param ten=7u
* bias and reference in uA; rows move them (port limits, an open pin)
.param ibias_ua=1 iref_ua=1
Vdd vdd 0 PWL(0 0 5u {vdd})
Vddb vddb 0 {vdd}
Ven enp 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Ren enp en 1k
Vck ckp 0 PULSE(0 {vdd} 5u 2n 2n 498n 1u)
Rck ckp clk 1k
* ---- IBIAS, IREF: sources with 1 GOhm ------------------------------------------
Ibias vddb ibias {ibias_ua*1u}
Rbo ibias 0 1G
Iref vddb iref {iref_ua*1u}
Rro iref 0 1G
* ---- bench levels through 1 kOhm ----------------------------------------------
Vhi hip 0 1.0
Rhi hip vhi 1k
Vlo lop 0 0.8
Rlo lop vlo 1k
* ---- the filter on the pins: 1 nF each, the staircase behind 1 kOhm ------------
* -200 ... +200 mV in 9 steps of 2 us after DONE; ammeters at the pins
Vxs xs 0 PWL(0 0.9 48u 0.9 48.02u 0.8 50u 0.8 50.02u 0.825 52u 0.825 52.02u 0.85 54u 0.85 54.02u 0.875
+ 56u 0.875 56.02u 0.9 58u 0.9 58.02u 0.925 60u 0.925 60.02u 0.95 62u 0.95 62.02u 0.975 64u 0.975 64.02u 1.0
+ 66u 1.0 66.02u 0.9)
Vys ys 0 PWL(0 0.9 48u 0.9 48.02u 1.0 50u 1.0 50.02u 0.975 52u 0.975 52.02u 0.95 54u 0.95 54.02u 0.925
+ 56u 0.925 56.02u 0.9 58u 0.9 58.02u 0.875 60u 0.875 60.02u 0.85 62u 0.85 62.02u 0.825 64u 0.825 64.02u 0.8
+ 66u 0.8 66.02u 0.9)
Rxs xs xf 1k
Rys ys yf 1k
Cxf xf 0 1n
Cyf yf 0 1n
Vix xf x 0
Viy yf y 0
* ---- far_top, NEG low ----------------------------------------------------------
.model far_sar_cosim d_cosim simulation="$ROOT/build/rtl/far_sar_cosim.so" delay=0.5n
.include cells/far_top.spice
Xdut x y ibias iref vhi vlo clk en 0 done sat c0 c1 c2 c3 c4 c5 n0 n1 n2 n3 n4 n5 vdd 0 far_top
* next stages of the logic outputs: kit inverters
Xl0 c0 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_1
Xl1 c1 0 0 vddb vddb l1 sky130_fd_sc_hd__inv_1
Xl2 c2 0 0 vddb vddb l2 sky130_fd_sc_hd__inv_1
Xl3 c3 0 0 vddb vddb l3 sky130_fd_sc_hd__inv_1
Xl4 c4 0 0 vddb vddb l4 sky130_fd_sc_hd__inv_1
Xl5 c5 0 0 vddb vddb l5 sky130_fd_sc_hd__inv_1
Xld done 0 0 vddb vddb ld sky130_fd_sc_hd__inv_1
Xls sat 0 0 vddb vddb ls sky130_fd_sc_hd__inv_1
Xm0 n0 0 0 vddb vddb m0 sky130_fd_sc_hd__inv_1
Xm1 n1 0 0 vddb vddb m1 sky130_fd_sc_hd__inv_1
Xm2 n2 0 0 vddb vddb m2 sky130_fd_sc_hd__inv_1
Xm3 n3 0 0 vddb vddb m3 sky130_fd_sc_hd__inv_1
Xm4 n4 0 0 vddb vddb m4 sky130_fd_sc_hd__inv_1
Xm5 n5 0 0 vddb vddb m5 sky130_fd_sc_hd__inv_1

* ---- analysis -------------------------------------------------------------------
.control
set num_threads=1
let vs = 0
let k = 0
let tk = 0
let settle = 0
let tw = 0
let w = 0
let j = 0
save v(vddb) v(x) v(y) i(vix) i(vdd) v(en) v(done) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(xdut.ina) v(xdut.ph) v(xdut.trim) v(xdut.cmpen) v(xdut.nul)
tran 5n 72u 0 20n uic
let vs[0] = v(vddb)[length(v(vddb)) - 1]
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - t_en)*1e6
echo "done_us = $&done_us"
meas tran idd avg i(vdd) from=68u to=72u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
meas tran c0f find v(c0) at=71u
meas tran c1f find v(c1) at=71u
meas tran c2f find v(c2) at=71u
meas tran c3f find v(c3) at=71u
meas tran c4f find v(c4) at=71u
meas tran c5f find v(c5) at=71u
meas tran satf find v(sat) at=71u
let code_f = floor((c0f + 2*c1f + 4*c2f + 8*c3f + 16*c4f + 32*c5f)/vs + 0.5)
let sat_f = floor(satf/vs + 0.5)
echo "code = $&code_f"
echo "sat = $&sat_f"
meas tran n0f find v(n0) at=71u
meas tran n1f find v(n1) at=71u
meas tran n2f find v(n2) at=71u
meas tran n3f find v(n3) at=71u
meas tran n4f find v(n4) at=71u
meas tran n5f find v(n5) at=71u
let null_f = floor((n0f + 2*n1f + 4*n2f + 8*n3f + 16*n4f + 32*n5f)/vs + 0.5)
echo "null_code = $&null_f"
* settling: the three strobe windows (null, search +, search -) open at CMP_EN's rising edges; a window's
* strobes fall 0.5, 1.5 .. 5.5 us after it opens
let w[0] = 1
repeat 3
  meas tran tcw when v(xdut.cmpen)=0.9 rise=$&w
  let j[0] = 0
  repeat 6
    let tw[0] = tcw + 0.5e-6 + 1e-6*j
    meas tran va find v(xdut.ina) at=$&tw
    let tw[0] = tw + 0.48e-6
    meas tran vb find v(xdut.ina) at=$&tw
    if abs(va - vb) > settle
      let settle[0] = abs(va - vb)
    end
    let j[0] = j + 1
  end
  if w eq 2
    let tw[0] = tcw + 2.5e-6
    meas tran ina find v(xdut.ina) at=$&tw
  end
  let w[0] = w + 1
end
let settle_mv = settle*1000
echo "settle_mv = $&settle_mv"
let ina_mv = ina*1000
echo "ina_mv = $&ina_mv"
meas tran ixavg avg i(vix) from=10u to=$&t_done
let ix_trim_na = ixavg*1e9
echo "ix_trim_na = $&ix_trim_na"
let vd = v(x) - v(y)
let ix = i(vix)
repeat 9
  let tk[0] = 49.9e-6 + 2e-6*k
  meas tran vdk find vd at=$&tk
  meas tran ixk find ix at=$&tk
  echo "$&k $&vdk $&k $&ixk" >> stair.txt
  let k[0] = k + 1
end
.endc
.end
