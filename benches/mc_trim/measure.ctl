* ============================================================================
* measure.ctl                mc_trim step 1: null state, comparator
* ============================================================================
set num_threads=1
* KLU and straight to gmin stepping: every .op of this rig ends in gmin stepping anyway (about 0.4 s
* an .op instead of 0.9 s)
option klu noopiter

* ---- const-plot vectors, written by index ------------------------------------
let vs = @VDD@
let k = 0
let vb = 0
let n = 0
let ia = 0
let ib = 0
let inx = 0
let iny = 0

* ---- null state: "nullstate N I(INA) I(INB) I(NX) I(NY)" ---------------------
* TRIM = 1, NUL = 1, PH = 0, resistor code 32, comparator on, latch in reset; null code 0 and each bit
* alone give the null's base and bit weights at each side, and the null state's currents at code 0
alter vtr dc = @VDD@
alter vnu dc = @VDD@
alter vph dc = 0
alter von dc = @VDD@
foreach code 0 1 2 4 8 16 32
  let n[0] = $code
  let k[0] = 0
  while k < 6
    let vb[0] = (floor(n/(2^k)) - 2*floor(n/(2^(k+1))))*vs
    alter vn$&k dc = $&vb
    let k[0] = k + 1
  end
  op
  let ia[0] = i(vma)
  let ib[0] = i(vmb)
  let inx[0] = i(vnx)
  let iny[0] = i(vny)
  echo "nullstate $code $&ia $&ib $&inx $&iny"
  * drop the analysis's plot: ngspice slows with every plot it keeps
  destroy all
end

* ---- comparator thresholds ---------------------------------------------------
* TRIM = 0 cuts INA and INB from the trim paths, IREF off; the test sources give each input a base
* current and INA the difference D on top. Each run strobes in four cycles in a row, as the search
* does, at +600 nA, D, -600 nA, D, so that each decision at D follows a 1 and a 0 whatever D is;
* "above" when both decisions at D are 1. 10 halvings of +-512 nA: 1 nA. Print step 50 ns (the step
* control places the latch's edges).
* Base 1 uA is search +'s operating point (YO's current on INA, IREF on INB). Base 0 leaves both
* inputs on their pedestals only: search -'s point (IREF and YO's sink cancel on INA near the
* decision), and the null's too (YO's current near zero on INA, nothing on INB), so the null uses
* cmp_offset_minus as its threshold.
alter vph dc = 0
alter vtr dc = 0
alter vnu dc = 0
alter iref dc = 0
let cond = 600e-9
foreach base 1e-6 0
alter ibx dc = $base
set lo = -512e-9
set hi = 512e-9
repeat 10
  let mid = ($lo + $hi)/2
  let iin = $base + mid
  alter iax dc = $&iin
  * Iap tops D up to the conditioning levels in the first and third cycles
  let pa = cond - mid
  let pc = -cond - mid
  alter iap pwl = [ 0 0 50n 0 52n $&pa 2.1u $&pa 2.102u 0 3.1u 0 3.102u $&pc 4.1u $&pc 4.102u 0 5u 0 ]
  tran 50n 5u
  let vh = 0.5*vs
  let da = -1
  let db = -1
  let dc = -1
  let dd = -1
  meas tran da find v(cmpq) at=1.95u
  meas tran db find v(cmpq) at=2.95u
  meas tran dc find v(cmpq) at=3.95u
  meas tran dd find v(cmpq) at=4.95u
  if (da lt -0.5) | (db lt -0.5) | (dc lt -0.5) | (dd lt -0.5)
    echo "error: a comparator decision failed to measure"
    quit 1
  end
  if (da lt vh) | (dc gt vh)
    echo "error: wrong decision at +-600 nA"
    quit 1
  end
  let mid = ($lo + $hi)/2
  if (db gt vh) & (dd gt vh)
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let lo = $lo
let hi = $hi
if (lo lt -511.5e-9) | (hi gt 511.5e-9)
  echo "error: comparator offset outside +-512 nA"
  quit 1
end
let off = (lo + hi)/2
if $base = 0
  echo "cmp_offset_minus = $&off"
else
  echo "cmp_offset_plus = $&off"
end
end

* ---- back to the trim's sources ----------------------------------------------
alter iref dc = 1u
alter iax dc = 0
alter ibx dc = 0
alter vtr dc = @VDD@
