* cmp: offset, resolution and kickback of far_cmp
* ============================================================================
* cmp.sp                     comparator offset, +-8 nA decisions, kickback
* ============================================================================

* ---- stimulus parameters -----------------------------------------------------
* dx: D = I(INA) - I(INB) in the decision cycles; ord = 1 steps INA, -1 steps INB
.param dx = 0 dbig = 200n ord = 1 onv = {vdd}
.param ka = {(1+ord)/2} kb = {(1-ord)/2}

* ---- supply and block --------------------------------------------------------
VDD   vdd 0 {vdd}
VMEAS vdd vddc 0
XDUT  ina inb clk cmp_en on cmp ibn vddc 0 far_cmp

* ---- IBN: 1 uA from a kit pfet mirror ----------------------------------------
* it saturates to zero current when the block opens its path
IREFB pd   0  1u
XPB1  pd   pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2  ibnm pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMIB  ibnm ibn 0

* ---- inputs: 1.0 uA + D, 1 GOhm across, 0.2 pF each (switches and wiring) ----
* D = +200 nA, dx, -200 nA, dx; steps 0.1 us after the rising edges, 2 ns edges
IA 0 ina pwl(0 {1u+ka*dbig} 2.1u {1u+ka*dbig} 2.102u {1u+ka*dx} 4.1u {1u+ka*dx} 4.102u {1u-ka*dbig}
+ 6.1u {1u-ka*dbig} 6.102u {1u+ka*dx} 9u {1u+ka*dx})
IB 0 inb pwl(0 {1u-kb*dbig} 2.1u {1u-kb*dbig} 2.102u {1u-kb*dx} 4.1u {1u-kb*dx} 4.102u {1u+kb*dbig}
+ 6.1u {1u+kb*dbig} 6.102u {1u-kb*dx} 9u {1u-kb*dx})
RA ina 0 1G
RB inb 0 1G
CA ina 0 0.2p
CB inb 0 0.2p

* ---- CLK (1 MHz), CMP_EN, ON: PWL with 1 ns edges through kit buffers --------
* strobes at the falling CLK edges 1.5, 3.5, 5.5, 7.5 us; CMP_EN high in the odd cycles, as the
* search drives it
VCLKS clks 0 pwl(0 {vdd} 0.499u {vdd} 0.5u 0 0.999u 0 1u {vdd}) r=0
VENS  ens  0 pwl(0 0 1.01u 0 1.011u {vdd} 2.01u {vdd} 2.011u 0 3.01u 0 3.011u {vdd} 4.01u {vdd} 4.011u 0
+ 5.01u 0 5.011u {vdd} 6.01u {vdd} 6.011u 0 7.01u 0 7.011u {vdd} 8.01u {vdd} 8.011u 0)
VONS  ons  0 pwl(0 0 0.1u 0 0.101u {onv})
XBC clks 0 0 vdd vdd clk    sky130_fd_sc_hd__buf_1
XBE ens  0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_1
XBO ons  0 0 vdd vdd on     sky130_fd_sc_hd__buf_1

* ---- next stage of CMP -------------------------------------------------------
XBQ cmp 0 0 vdd vdd cmpq sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(ina) v(inb) v(cmpq) v(vdd) i(vmeas) i(vmib)
set lo = -64e-9
set hi = 64e-9
set fail = 0
set kmax = 0

* ---- ends of the range: 0 at -64 nA, 1 at +64 nA -----------------------------
* decisions at dx read just before the rising edges at 4 and 8 us (db after a 1, dd after a 0);
* da and dc check the +-200 nA strobes
alterparam dx = $lo
reset
tran 2n 8.2u
let vh = 0.5*vecmax(v(vdd))
let da = -1
let db = -1
let dc = -1
let dd = -1
meas tran da find v(cmpq) at=1.95u
meas tran db find v(cmpq) at=3.95u
meas tran dc find v(cmpq) at=5.95u
meas tran dd find v(cmpq) at=7.95u
if (da lt -0.5) | (db lt -0.5) | (dc lt -0.5) | (dd lt -0.5)
  echo "error: a decision failed to measure"
  quit 1
end
if (da lt vh) | (dc gt vh) | (db gt vh) | (dd gt vh)
  echo "error: wrong decision at the low end of the range"
  quit 1
end
alterparam dx = $hi
reset
tran 2n 8.2u
let vh = 0.5*vecmax(v(vdd))
let db = -1
let dd = -1
meas tran db find v(cmpq) at=3.95u
meas tran dd find v(cmpq) at=7.95u
if (db lt -0.5) | (dd lt -0.5)
  echo "error: a decision failed to measure"
  quit 1
end
if (db lt vh) | (dd lt vh)
  echo "error: wrong decision at the high end of the range"
  quit 1
end

* ---- offset: bisection, 7 runs to 1 nA; above when both decisions are 1 ------
repeat 7
  let mid = ($lo + $hi)/2
  alterparam dx = $&mid
  reset
  tran 2n 8.2u
  let vh = 0.5*vecmax(v(vdd))
  let db = -1
  let dd = -1
  meas tran db find v(cmpq) at=3.95u
  meas tran dd find v(cmpq) at=7.95u
  if (db lt -0.5) | (dd lt -0.5)
    echo "error: a decision failed to measure"
    quit 1
  end
  let mid = ($lo + $hi)/2
  if (db gt vh) & (dd gt vh)
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
let off = ($lo + $hi)/2
set off = "$&off"
let off_na = $off*1e9
echo "offset_na = $&off_na"


* ---- decisions at +-8 nA about the offset, both orders; kickback -------------
set ok = 1
foreach o 1 -1
  foreach s 1 -1
    let x = $off + $s*8e-9
    alterparam ord = $o
    alterparam dx = $&x
    reset
    tran 2n 8.2u
    let vh = 0.5*vecmax(v(vdd))
    let db = -1
    let dd = -1
    meas tran db find v(cmpq) at=3.95u
    meas tran dd find v(cmpq) at=7.95u
    if (db lt -0.5) | (dd lt -0.5)
      echo "error: a decision failed to measure"
      quit 1
    end
    let want = $s gt 0
    let gb = db gt vh
    let gd = dd gt vh
    if (gb ne want) | (gd ne want)
      set ok = 0
      echo "wrong decision: ord $o, D = offset + $s*8 nA: after 1: $&gb, after 0: $&gd"
    end
    * kickback: input nodes around the strobe (3.5 us) and the reset edge (4.0 us)
    let a0 = -9
    let b0 = -9
    let a1 = -9
    let b1 = -9
    meas tran a0 find v(ina) at=3.49u
    meas tran b0 find v(inb) at=3.49u
    meas tran a1 find v(ina) at=3.99u
    meas tran b1 find v(inb) at=3.99u
    let amx = -9
    let amn = 9
    let bmx = -9
    let bmn = 9
    let amx2 = -9
    let amn2 = 9
    let bmx2 = -9
    let bmn2 = 9
    meas tran amx max v(ina) from=3.49u to=3.8u
    meas tran amn min v(ina) from=3.49u to=3.8u
    meas tran bmx max v(inb) from=3.49u to=3.8u
    meas tran bmn min v(inb) from=3.49u to=3.8u
    meas tran amx2 max v(ina) from=3.99u to=4.09u
    meas tran amn2 min v(ina) from=3.99u to=4.09u
    meas tran bmx2 max v(inb) from=3.99u to=4.09u
    meas tran bmn2 min v(inb) from=3.99u to=4.09u
    if (a0 lt -1) | (b0 lt -1) | (a1 lt -1) | (b1 lt -1) | (amx lt -1) | (bmx lt -1) | (amx2 lt -1) | (bmx2 lt -1) | (amn gt 2) | (bmn gt 2) | (amn2 gt 2) | (bmn2 gt 2)
      echo "error: a kickback measure failed"
      quit 1
    end
    let kv = abs(amx - a0)
    let kv = kv + (abs(amn - a0) - kv)*(abs(amn - a0) gt kv)
    let kv = kv + (abs(bmx - b0) - kv)*(abs(bmx - b0) gt kv)
    let kv = kv + (abs(bmn - b0) - kv)*(abs(bmn - b0) gt kv)
    let kv = kv + (abs(amx2 - a1) - kv)*(abs(amx2 - a1) gt kv)
    let kv = kv + (abs(amn2 - a1) - kv)*(abs(amn2 - a1) gt kv)
    let kv = kv + (abs(bmx2 - b1) - kv)*(abs(bmx2 - b1) gt kv)
    let kv = kv + (abs(bmn2 - b1) - kv)*(abs(bmn2 - b1) gt kv)
    if kv gt $kmax
      set kmax = "$&kv"
    end
  end
end
echo "decide_ok = $ok"
let kick_mv = $kmax*1e3
echo "kick_mv = $&kick_mv"


* ---- powered down (ON = 0): supply current, IBN included ---------------------
alterparam ord = 1
alterparam dx = 0
alterparam onv = 0
reset
tran 2n 8.2u
let vh = 0.5*vecmax(v(vdd))
let ioff = 1
meas tran ioff avg i(vmeas) from=6u to=8u
let iboff = 1
meas tran iboff avg i(vmib) from=6u to=8u
if (ioff gt 0.99) | (iboff gt 0.99)
  echo "error: off current failed to measure"
  quit 1
end
let idd_off_na = (ioff + iboff)*1e9
echo "idd_off_na = $&idd_off_na"
quit 0
.endc
.end
