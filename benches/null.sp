* null: far_null over its codes, output resistance, settling and supply
* ============================================================================
* null.sp                    offset null DAC block bench
* ============================================================================
.include cells/far_null.spice

* ---- supplies ----------------------------------------------------------------
* the block under DC test has its own source, so its current is read alone
Vdd  vdd  0 {vdd}
Vddt vddt 0 {vdd}
Vddl vddl 0 {vdd}

* ---- IBN: IBIAS/10 from a kit pfet mirror on the bench supply ----------------
* the copy far_bias makes of IBIAS; 100 nA at IBIAS 1.0 uA
Iref pbd  0 dc 0.1u
XPB0 pbd  pbd vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 ibm  pbd vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 ibmt pbd vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmib  ibm  ibn  0
Vmibt ibmt ibnt 0

* ---- code inputs: PWL, 2 kOhm, kit buffers -----------------------------------
* DC values are set by the control block; the transient runs code 31 -> 32 at 2 us, back at 6 us
Vp0 p0 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
Vp1 p1 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
Vp2 p2 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
Vp3 p3 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
Vp4 p4 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 6u 0 6.002u {vdd})
Vp5 p5 0 dc 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
Rp0 p0 a0 2k
Rp1 p1 a1 2k
Rp2 p2 a2 2k
Rp3 p3 a3 2k
Rp4 p4 a4 2k
Rp5 p5 a5 2k
Xb0 a0 0 0 vddl vddl n0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vddl vddl n1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vddl vddl n2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vddl vddl n3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vddl vddl n4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vddl vddl n5 sky130_fd_sc_hd__buf_1

* ---- block under DC test: outputs held through ammeters ----------------------
Xdc n0 n1 n2 n3 n4 n5 xo yo ibn vdd 0 far_null
Vax xo 0 dc 0.9 ac 0
Vay yo 0 dc 0.9 ac 0

* ---- block under transient test: XO at VDD, YO into the comparator's input ---
Xtr n0 n1 n2 n3 n4 n5 xot yot ibnt vddt 0 far_null
Vxt vdum xot 0
Vdum vdum 0 {vdd}
Vyt yot ly 0
* core output and wiring, about 0.3 pF
XCL ly 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* the comparator's 1 uA pedestal from a kit pfet mirror
Iped pdp 0 dc 1u
XQD pdp pdp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQA ly  pdp vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the comparator's input diode, read through its ammeter
Vld ly ld 0
XMDA ld ld 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* gear: trapezoidal integration rings on the nA currents of the held outputs
.options method=gear

.control
set num_threads=1
* ---- results in the const plot, by index; -1e30 marks a figure not measured --
let vd = vector(2)*0 - 1e30
let ix = vector(64)*0 - 1e30
let iy = vector(64)*0 - 1e30
let ro = vector(18)*0 - 1e30
let sc = vector(15)*0 - 1e30
* loop variables live in the const plot too, so that destroy all leaves them
let c = 0
let k = 0
let j = 0
let q = 0
let vb = 0
let vh = 0
let vo = 0
let ir = 0
op
let vd[0] = v(vdd)

* ---- code sweep: I(XO), I(YO) at every code, outputs at 0.9 V ----------------
let c = 0
while c < 64
  let k = 0
  while k < 6
    let vb = (floor(c/(2^k)) - 2*floor(c/(2^(k+1))))*vd[0]
    alter vp$&k dc = $&vb
    let k = k + 1
  end
  destroy all
  op
  let ix[c] = i(vax)
  let iy[c] = i(vay)
  if c = 31
    let sc[13] = i(vld)
  end
  if c = 32
    let sc[14] = i(vld)
  end
  let c = c + 1
end

* ---- supply and IBN at code 32, then XO at VDD -------------------------------
let c = 32
let k = 0
while k < 6
  let vb = (floor(c/(2^k)) - 2*floor(c/(2^(k+1))))*vd[0]
  alter vp$&k dc = $&vb
  let k = k + 1
end
destroy all
op
let sc[0] = -i(vdd)
let sc[1] = i(vmib)
let sc[2] = i(vay)
let vh = vd[0]
alter vax dc = $&vh
destroy all
op
let sc[3] = i(vay)
alter vax dc = 0.9

* ---- output resistance at 1 Hz: codes 0, 32, 63; XO, YO at 0.75, 0.9, 1.05 V -
let j = 0
let q = 0
while q < 3
  let c = 0
  if q = 1
    let c = 32
  end
  if q = 2
    let c = 63
  end
  let k = 0
  while k < 6
    let vb = (floor(c/(2^k)) - 2*floor(c/(2^(k+1))))*vd[0]
    alter vp$&k dc = $&vb
    let k = k + 1
  end
  let vo = 0.75
  while vo < 1.1
    alter vax dc = $&vo
    alter vax ac = 1
    destroy all
    ac lin 1 1 1
    let ro[j] = abs(i(vax))
    alter vax dc = 0.9
    alter vax ac = 0
    alter vay dc = $&vo
    alter vay ac = 1
    destroy all
    ac lin 1 1 1
    let ro[j+9] = abs(i(vay))
    alter vay dc = 0.9
    alter vay ac = 0
    let j = j + 1
    let vo = vo + 0.15
  end
  let q = q + 1
end

* ---- IBIAS at 0.86 and 1.14 uA: codes 0 and 63 -------------------------------
let sc[8] = 0.086u
let sc[9] = 0.114u
let j = 0
while j < 2
  let ir = sc[8 + j]
  alter iref dc = $&ir
  let c = 0
  while c < 64
    let k = 0
    while k < 6
      let vb = (floor(c/(2^k)) - 2*floor(c/(2^(k+1))))*vd[0]
      alter vp$&k dc = $&vb
      let k = k + 1
    end
    destroy all
    op
    let sc[4 + 2*j + c/63] = i(vay) - i(vax)
    let c = c + 63
  end
  let j = j + 1
end
alter iref dc = 0.1u

* ---- settling: the PWL codes, 31 -> 32 at 2 us and back at 6 us --------------
let sc[10] = 2u
let sc[11] = 6u
let sc[12] = 10u
destroy all
tran 2n 10u 0 5n
let tt = time
let id = i(vld)
wrdata tran.txt tt id

* ---- files for meas/null.py --------------------------------------------------
setplot new
let index = vector(64)
let ixc = const.ix
let iyc = const.iy
wrdata codes.txt ixc iyc
setplot new
let index = vector(18)
let roc = const.ro
wrdata rout.txt roc
setplot new
let index = vector(15)
let scc = const.sc
wrdata scalars.txt scc
.endc
.end
