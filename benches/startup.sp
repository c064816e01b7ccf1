* startup: far's analog blocks from a 10 us supply ramp, no operating point
* ============================================================================
* startup.sp                 bias start-up from a supply ramp
* ============================================================================
.param code  = 32
.param ncode = 32
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}
.param u0 = {ncode - 2*floor(ncode/2)}
.param u1 = {floor(ncode/2) - 2*floor(ncode/4)}
.param u2 = {floor(ncode/4) - 2*floor(ncode/8)}
.param u3 = {floor(ncode/8) - 2*floor(ncode/16)}
.param u4 = {floor(ncode/16) - 2*floor(ncode/32)}
.param u5 = {floor(ncode/32)}
.include cells/far_null.spice

* ---- supplies ----------------------------------------------------------------
* the IP's supply ramps 0 -> vdd in 10 us, every node at 0 V at t = 0 (uic)
Vdd  vdds 0 dc {vdd} PWL(0 0 10u {vdd})
Vidd vdds vdd 0
* the reference is up before the IP: its mirror and the load stages on a steady supply
Vddl vddl 0 {vdd}

* ---- IBIAS, IREF and the comparator's inputs: 1.0 uA each ---------------------
* kit pfet mirror, compliant to about vdd - 0.3 V
Iref0 pref 0 1u
XPR0 pref pref vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR1 nib  pref vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 iref pref vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INA and INB fed as the trim feeds them (IREF and a core output). Left open, as the switches leave them
* in normal mode, the input diodes discharge by leakage for tens of us, and the preamp's tail and the
* VDD current follow them.
XPR3 ina  pref vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR4 inb  pref vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rib nib ibias 10k

* ---- terminals and trim levels ------------------------------------------------
* X and Y at 0.9 V through 1 kOhm, ammeters at the sources
Vcm cm 0 0.9
Vax cm xs 0
Vay cm ys 0
Rx  xs x 1k
Ry  ys y 1k
* unused in normal mode
Vhi hip 0 1.0
Rhi hip vhi 1k
Vlo lop 0 0.8
Rlo lop vlo 1k

* ---- DAC code: kit buffers on the ramped supply ------------------------------
* inputs from the same ramp, scaled by each bit, behind 2 kOhm
Vp0 p0 0 dc {b0*vdd} PWL(0 0 10u {b0*vdd})
Vp1 p1 0 dc {b1*vdd} PWL(0 0 10u {b1*vdd})
Vp2 p2 0 dc {b2*vdd} PWL(0 0 10u {b2*vdd})
Vp3 p3 0 dc {b3*vdd} PWL(0 0 10u {b3*vdd})
Vp4 p4 0 dc {b4*vdd} PWL(0 0 10u {b4*vdd})
Vp5 p5 0 dc {b5*vdd} PWL(0 0 10u {b5*vdd})
Rp0 p0 a0 2k
Rp1 p1 a1 2k
Rp2 p2 a2 2k
Rp3 p3 a3 2k
Rp4 p4 a4 2k
Rp5 p5 a5 2k
Xb0 a0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
* half step off, as during a search
Vhs hs 0 0
Rhs hs ah 2k
Xbh ah 0 0 vdd vdd dh sky130_fd_sc_hd__buf_1

* ---- null code: kit buffers on the ramped supply, the reset code -------------
Vq0 q0 0 dc {u0*vdd} PWL(0 0 10u {u0*vdd})
Vq1 q1 0 dc {u1*vdd} PWL(0 0 10u {u1*vdd})
Vq2 q2 0 dc {u2*vdd} PWL(0 0 10u {u2*vdd})
Vq3 q3 0 dc {u3*vdd} PWL(0 0 10u {u3*vdd})
Vq4 q4 0 dc {u4*vdd} PWL(0 0 10u {u4*vdd})
Vq5 q5 0 dc {u5*vdd} PWL(0 0 10u {u5*vdd})
Rq0 q0 e0 2k
Rq1 q1 e1 2k
Rq2 q2 e2 2k
Rq3 q3 e3 2k
Rq4 q4 e4 2k
Rq5 q5 e5 2k
Xn0 e0 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_1
Xn1 e1 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_1
Xn2 e2 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_1
Xn3 e3 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_1
Xn4 e4 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_1
Xn5 e5 0 0 vdd vdd n5 sky130_fd_sc_hd__buf_1

* ---- control levels: kit cells on the ramped supply --------------------------
* normal mode: TRIM = PH = NUL = 0, ON = 1, CLK = CMP_EN = 0 (the latch in reset)
Rlo0 0   zl 2k
Rhi0 vdd zh 2k
Xtr  zl   0 0 vdd vdd trim  sky130_fd_sc_hd__buf_1
Xtrb trim 0 0 vdd vdd trimb sky130_fd_sc_hd__inv_1
Xph  zl   0 0 vdd vdd ph    sky130_fd_sc_hd__buf_1
Xphb ph   0 0 vdd vdd phb   sky130_fd_sc_hd__inv_1
Xnu  zl   0 0 vdd vdd nul   sky130_fd_sc_hd__buf_1
Xnub nul  0 0 vdd vdd nulb  sky130_fd_sc_hd__inv_1
Xon  zh   0 0 vdd vdd on    sky130_fd_sc_hd__buf_1
Xck  zl   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
Xce  zl   0 0 vdd vdd cmpen sky130_fd_sc_hd__buf_1

* ---- analog blocks, wired as in far_top --------------------------------------
Xbias ibias ibd ibc ibm ibu vdd 0 far_bias
Xdac  d0 d1 d2 d3 d4 d5 dh ibd ioa iob vdd 0 far_dac
Xcore xg yg xo yo ioa iob ibc vdd 0 far_core
Xnul  n0 n1 n2 n3 n4 n5 xo yo ibu vdd 0 far_null
Xsw   x y xg yg xo yo vhi vlo ina inb iref trim trimb ph phb nul nulb trimb trim 0 vdd vdd 0 far_trimsw
Xcmp  ina inb clk cmpen on cmp ibm vdd 0 far_cmp
* CMP's next stage
Xlq cmp 0 0 vdd vdd cmpq sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ---- watched quantities ------------------------------------------------------
* every bias node of far_bias, far_dac, far_core, far_null and the comparator, the comparator's inputs
* and tail, and the VDD current last; last_node is an index into this list
set qs = ( v(ibias) v(ibd) v(ibc) v(ibm) v(ibu) v(xbias.vgp) v(xbias.vcn) v(xdac.vgf) v(xdac.vcf) v(ioa) v(iob) v(xcore.vcp) v(xcore.vcn) v(xcore.xsq.s) v(xcore.da) v(xcore.db) v(xcore.ma) v(xcore.mb) v(xcore.goa) v(xcore.gob) v(xcore.xsa.gp) v(xcore.xsb.gp) v(xcore.xsa.xavg.pd) v(xcore.xsb.xavg.pd) v(xcore.xcp.pp) v(xcore.xcp.qq) v(xnul.vgn) v(xnul.vgp) v(xnul.vcp) v(xcmp.nb) v(ina) v(inb) v(xcmp.tail) i(vidd) )
save v(vdd) i(vidd) v(ibias) v(ibd) v(ibc) v(ibm) v(ibu) v(xbias.vgp) v(xbias.vcn) v(xdac.vgf) v(xdac.vcf)
+ v(ioa) v(iob) v(xcore.vcp) v(xcore.vcn) v(xcore.xsq.s) v(xcore.da) v(xcore.db) v(xcore.ma) v(xcore.mb)
+ v(xcore.goa) v(xcore.gob) v(xcore.xsa.gp) v(xcore.xsb.gp) v(xcore.xsa.xavg.pd) v(xcore.xsb.xavg.pd)
+ v(xcore.xcp.pp) v(xcore.xcp.qq) v(xnul.vgn) v(xnul.vgp) v(xnul.vcp) v(xcmp.nb) v(ina) v(inb) v(xcmp.tail)

* ---- results in the const plot, made before the first analysis --------------
let opv = vector(40)*0 - 1e30
let settle = -1
let lastk = -1
let k = 0
let nbad = 0
let t90 = 0
let nq = $#qs

* ---- operating point: the state the circuit is designed for -----------------
* the sources' DC values are their final values; each final node voltage must lie within 1% of it,
* so that a ramp ending in a zero-current state fails
op
foreach q $qs
  let opv[k] = $q
  let k[0] = k + 1
end

* ---- the ramp ----------------------------------------------------------------
* gear at 2 ns steps: before far_sqrt's follower loop was compensated, trap at 20 ns or 1 ns steps held
* a 41 MHz ring in that loop at ff_1v98_0C which trap at 0.25 ns showed decaying by 3 us after the 90%
* point (with the compensated loop trap at 20 ns settles too)
option method=gear
tran 2n 60u 0 2n uic
let n = length(time)
let ix = vector(n)
let vfin = v(vdd)[n-1]

* ---- the supply's 90% point, interpolated ------------------------------------
let j = 0
while v(vdd)[j] < 0.9*vfin
  let j = j + 1
end
if j < 1
  echo "error: the supply's 90% point was not found"
  quit 1
end
let t90[0] = time[j-1] + (0.9*vfin - v(vdd)[j-1])*(time[j] - time[j-1])/(v(vdd)[j] - v(vdd)[j-1])
if t90 < 8.5u or t90 > 9.5u
  echo "error: the supply's 90% point was not found"
  quit 1
end

* ---- settling of each quantity -----------------------------------------------
* final value: the value at 60 us; settled from the first time point after the last excursion outside
* +-1% of it. A quantity that still moves by 0.1% of its value over the last 15 us fails (run too
* short). The VDD current is not held to the operating point: there the comparator's SR latch, both
* inputs low in reset, sits metastable and draws crowbar current.
let kq = 0
while time[kq] < 45u
  let kq = kq + 1
end
let k[0] = 0
foreach q $qs
  let w = 0*ix - 1e30
  let w = $q
  if length(w) <> n
    echo "error: $q was not measured"
    quit 1
  end
  if w[0] < -1e29
    echo "error: $q was not measured"
    quit 1
  end
  if opv[k] < -1e29
    echo "error: $q has no operating point"
    quit 1
  end
  let wf = w[n-1]
  let wop = opv[k]
  let band = 0.01*abs(wf)
  let drift = vecmax(abs(w[kq,n-1] - wf))
  if drift > 0.1*band
    echo "error: $q still moves by $&drift over the last 15 us (final $&wf)"
    let nbad[0] = nbad + 1
  end
  if abs(wop - wf) > band and k < nq - 1
    echo "error: $q ends at $&wf, its operating point is $&wop"
    let nbad[0] = nbad + 1
  end
  let outb = abs(w - wf) gt band
  let io = vecmax(outb*ix) + 1
  let ts = (time[io] - t90)*1e6
  echo "# $q (index $&k) settles at $&ts us after the 90% point (final $&wf, operating point $&wop)"
  if ts > settle
    let settle[0] = ts
    let lastk[0] = k
  end
  let k[0] = k + 1
end

* ---- figures -----------------------------------------------------------------
if nbad > 0
  echo "error: $&nbad quantities not settled by the end of the run, or away from the operating point"
  quit 1
end
if lastk < 0
  echo "error: no settling time measured"
  quit 1
end
echo "settle_us = $&settle"
echo "last_node = $&lastk"
quit 0
.endc
.end
