* dac: far_dac with far_bias over its codes, into the core's T_O loads
* ============================================================================
* dac.sp                     DAC range, steps, compliance and code settling
* ============================================================================

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* ---- bias: 1.0 uA into IBIAS from a PMOS mirror, through 10 kOhm -------------
Ibias pbd 0 dc 1u
XPb1  pbd pbd vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb2  nib pbd vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* next stages' bias diodes (core, comparator)
Xlc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- DAC and its loads -------------------------------------------------------
Xdac d0 d1 d2 d3 d4 d5 dh ibdac ioa iob vdd 0 far_dac
* ammeters; their DC value lifts an output for the compliance and rout runs
Vsa ioa la dc 0 ac 0
Vsb iob lb dc 0
* copies of far_sqrt's T_O diodes
XTOa la la 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTOb lb lb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the averager's input pair (far_fgavg's G2 devices) as gate loads; channel at VSS, which is at
* least their real capacitance
XGa1 0 la 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGa2 0 la 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGb1 0 lb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGb2 0 lb 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- code inputs: PWL, 2 kOhm, kit buffers -----------------------------------
* The control block sets the DC values. The transient holds each code of the sequence
* 31 32 31 16 15 16 48 47 48 0 63 0 8 7 8 32 for 2.5 us, with 2 ns edges.
Vp0 p0 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 5u 0 5.002u {vdd} 7.5u {vdd} 7.502u 0
+ 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 32.5u 0 32.502u {vdd} 35u {vdd} 35.002u 0)
Vp1 p1 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 5u 0 5.002u {vdd} 7.5u {vdd} 7.502u 0
+ 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 32.5u 0 32.502u {vdd} 35u {vdd} 35.002u 0)
Vp2 p2 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 5u 0 5.002u {vdd} 7.5u {vdd} 7.502u 0
+ 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 32.5u 0 32.502u {vdd} 35u {vdd} 35.002u 0)
Vp3 p3 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 5u 0 5.002u {vdd} 7.5u {vdd} 7.502u 0
+ 10u 0 10.002u {vdd} 12.5u {vdd} 12.502u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 30u 0 30.002u {vdd} 32.5u {vdd} 32.502u 0
+ 35u 0 35.002u {vdd} 37.5u {vdd} 37.502u 0)
Vp4 p4 0 dc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0
+ 12.5u 0 12.502u {vdd} 17.5u {vdd} 17.502u 0 20u 0 20.002u {vdd} 22.5u {vdd} 22.502u 0
+ 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0)
Vp5 p5 0 dc 0 pwl(0 0 2.5u 0 2.502u {vdd} 5u {vdd} 5.002u 0 15u 0 15.002u {vdd}
+ 22.5u {vdd} 22.502u 0 25u 0 25.002u {vdd} 27.5u {vdd} 27.502u 0 37.5u 0 37.502u {vdd})
Rp0 p0 a0 2k
Rp1 p1 a1 2k
Rp2 p2 a2 2k
Rp3 p3 a3 2k
Rp4 p4 a4 2k
Rp5 p5 a5 2k
Xb0 a0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_1
* the half step DH: off for the code sweep and the transient, on once at code 0
Vph ph 0 dc 0
Rph ph ah 2k
Xbh ah 0 0 vddl vddl dh sky130_fd_sc_hd__buf_1

.options reltol=1e-6 abstol=1e-16 vntol=1e-9 method=gear

.control
set num_threads=1

* ---- results: in the const plot, written by index; -1 = not measured ---------
let ia = vector(64)*0 - 1
let ib = vector(64)*0 - 1
let vd = vector(2)*0 - 1
let idd = vector(2)*0 - 1
let iddint = vector(2)*0 - 1
let vla = vector(2)*0 - 1
let ihalf = vector(2)*0 - 1
let v09 = vector(2)*0 - 1
let i09 = vector(2)*0 - 1
let v10 = vector(2)*0 - 1
let i10 = vector(2)*0 - 1
let yout = vector(2)*0 - 1
let imax08 = vector(2)*0 - 1
let imax12 = vector(2)*0 - 1
let imin08 = vector(2)*0 - 1
let imin12 = vector(2)*0 - 1
let nfail = vector(2)*0
compose seq values 31 32 31 16 15 16 48 47 48 0 63 0 8 7 8 32
let hold = 2.5u
let nseq = length(seq)
* settling time of each held code (the edge into it), both outputs; -1 = no point in its hold
let tq = vector(nseq)*0 - 1
let th = vector(nseq)*0 - 1

* ---- every code at DC --------------------------------------------------------
op
let vd[0] = v(vdd)
let c = 0
while c < 64
  let k = 0
  while k < 6
    let bit = floor(c/(2^k)) - 2*floor(c/(2^(k+1)))
    let v = bit*vd[0]
    if k = 0
      alter vp0 dc = $&v
    end
    if k = 1
      alter vp1 dc = $&v
    end
    if k = 2
      alter vp2 dc = $&v
    end
    if k = 3
      alter vp3 dc = $&v
    end
    if k = 4
      alter vp4 dc = $&v
    end
    if k = 5
      alter vp5 dc = $&v
    end
    let k = k + 1
  end
  destroy all
  op
  let ia[c] = i(vsa)
  let ib[c] = i(vsb)
  if c = 32
    let idd[0] = -i(vdd)
    let iddint[0] = -i(vdd) - i(vsa) - i(vsb)
  end
  if c = 63
    let vla[0] = v(la)
  end
  let c = c + 1
end

* ---- code 63 (still set): output A lifted to 0.9 V and 1.0 V by its ammeter -
let va = 0.9 - vla[0]
alter vsa dc = $&va
destroy all
op
let v09[0] = v(ioa)
let i09[0] = i(vsa)
alter vsa ac = 1
destroy all
ac lin 1 1 1
let yout[0] = abs(i(vsa))
alter vsa ac = 0
let vb = 1.0 - vla[0]
alter vsa dc = $&vb
destroy all
op
let v10[0] = v(ioa)
let i10[0] = i(vsa)
alter vsa dc = 0

* ---- IBIAS at 0.8 and 1.2 uA: code 63 (still set), then code 0 ---------------
alter ibias dc = 0.8u
destroy all
op
let imax08[0] = i(vsa)
alter ibias dc = 1.2u
destroy all
op
let imax12[0] = i(vsa)
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
destroy all
op
let imin12[0] = i(vsa)
alter ibias dc = 0.8u
destroy all
op
let imin08[0] = i(vsa)
alter ibias dc = 1u

* ---- the half step: code 0 with DH on ----------------------------------------
let vh = vd[0]
alter vph dc = $&vh
destroy all
op
let ihalf[0] = i(vsa)
alter vph dc = 0

* ---- settling measures -------------------------------------------------------
* settle: the last time in (t0, t1] at which x lies more than band from x0, less t0 (0 if none)
define settle(t, x, x0, band, t0, t1) vecmax((t gt t0)*(t le t1)*(abs(x - x0) gt band)*(t - t0))
* inside: 1 when t holds a point in (t0, t1]
define inside(t, t0, t1) vecmax((t gt t0)*(t le t1))
* larger: the larger of two vectors, point by point
define larger(a, b) a + (b gt a)*(b - a)

* ---- transient: the PWL code sequence ----------------------------------------
* The final value of each held code is its DC current above. A code's settling time is the last
* time in its hold at which either output lies outside the band around it; a code that never
* settles gets nearly the whole hold.
destroy all
tran 10n 40u
let tt = time
let ta = i(vsa)
let tb = i(vsb)
let quarter = (ia[63] - ia[0])/63/4
let half = 2*quarter
let w = 1
while w < nseq
  let code = seq[w]
  let start = w*hold
  let stop = start + hold
  let err = larger(abs(ta - ia[code]), abs(tb - ib[code]))
  if inside(tt, start, stop) > 0
    let tq[w] = settle(tt, err, 0, quarter, start, stop)
    let th[w] = settle(tt, err, 0, half, start, stop)
  end
  let w = w + 1
end
* the code the buffers held in each hold's second half must be the sequence's
let w = 0
while w < nseq
  let late = (tt gt (w + 0.5)*hold)*(tt le (w + 1)*hold)
  let n = vecmax(late)*mean(late)
  if n > 0
    let held = 0
    let held = held + floor(mean(late*(v(d0) gt vd[0]/2))/n + 0.5)
    let held = held + 2*floor(mean(late*(v(d1) gt vd[0]/2))/n + 0.5)
    let held = held + 4*floor(mean(late*(v(d2) gt vd[0]/2))/n + 0.5)
    let held = held + 8*floor(mean(late*(v(d3) gt vd[0]/2))/n + 0.5)
    let held = held + 16*floor(mean(late*(v(d4) gt vd[0]/2))/n + 0.5)
    let held = held + 32*floor(mean(late*(v(d5) gt vd[0]/2))/n + 0.5)
    if held ne seq[w]
      let nfail[0] = nfail[0] + 1
    end
  else
    let nfail[0] = nfail[0] + 1
  end
  let w = w + 1
end

* the worst edge
let sq = -1
let sh = -1
let wq = 0
let w = 1
while w < nseq
  if tq[w] < 0
    let nfail[0] = nfail[0] + 1
  end
  if tq[w] > sq
    let sq = tq[w]
    let wq = w
  end
  if th[w] > sh
    let sh = th[w]
  end
  let w = w + 1
end

* ---- figures -----------------------------------------------------------------
let c = 0
let lmin = 1
let lmax = -1
let aberr = 0
while c < 64
  if ia[c] <= 0
    let nfail[0] = nfail[0] + 1
  end
  if ib[c] <= 0
    let nfail[0] = nfail[0] + 1
  end
  let e = abs(ia[c] - ib[c])/ia[c]
  if e > aberr
    let aberr = e
  end
  if c > 0
    let sa = ia[c] - ia[c-1]
    let sb = ib[c] - ib[c-1]
    if sa < lmin
      let lmin = sa
    end
    if sb < lmin
      let lmin = sb
    end
    if sa > lmax
      let lmax = sa
    end
    if sb > lmax
      let lmax = sb
    end
  end
  let c = c + 1
end
if idd[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if yout[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if i10[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if imax08[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if imin08[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if imax12[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if imin12[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if ihalf[0] <= 0
  let nfail[0] = nfail[0] + 1
end
if quarter <= 0
  let nfail[0] = nfail[0] + 1
end
if nfail[0] > 0
  echo "ERROR: $&nfail figures not measured"
  quit 1
end
let io_min_ua = ia[0]*1e6
let io_max_ua = ia[63]*1e6
let lsb_min_na = lmin*1e9
let lsb_max_na = lmax*1e9
let ab_err_pct = aberr*100
let rout_gohm = 1e-9/yout[0]
let comp_pct = 100*(i09[0] - i10[0])/i09[0]
let idd_ua = idd[0]*1e6
let idd_int_ua = iddint[0]*1e6
let io_min_ib08_ua = imin08[0]*1e6
let io_max_ib08_ua = imax08[0]*1e6
let io_min_ib12_ua = imin12[0]*1e6
let io_max_ib12_ua = imax12[0]*1e6
let settle_us = sh*1e6
let settle_q_us = sq*1e6
let settle_q_from = seq[wq-1]
let settle_q_to = seq[wq]
let half_na = (ihalf[0] - ia[0])*1e9
let v_lo = v09[0]
let v_hi = v10[0]
echo "io_min_ua = $&io_min_ua"
echo "io_max_ua = $&io_max_ua"
echo "lsb_min_na = $&lsb_min_na"
echo "lsb_max_na = $&lsb_max_na"
echo "ab_err_pct = $&ab_err_pct"
echo "rout_gohm = $&rout_gohm"
echo "comp_pct = $&comp_pct"
echo "comp_v_lo = $&v_lo"
echo "comp_v_hi = $&v_hi"
echo "idd_ua = $&idd_ua"
echo "idd_int_ua = $&idd_int_ua"
echo "io_min_ib08_ua = $&io_min_ib08_ua"
echo "io_max_ib08_ua = $&io_max_ib08_ua"
echo "io_min_ib12_ua = $&io_min_ib12_ua"
echo "io_max_ib12_ua = $&io_max_ib12_ua"
echo "settle_us = $&settle_us"
echo "settle_q_us = $&settle_q_us"
echo "settle_q_from = $&settle_q_from"
echo "settle_q_to = $&settle_q_to"
echo "half_na = $&half_na"
.endc
.end
