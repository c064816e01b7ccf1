* ============================================================================
* cmp.ctl                    model_err: comparator thresholds by bisection
* ============================================================================
* ---- thresholds: "th_plus = D" (base 1 uA), "th_minus = D" (base 0) ----------
* Each run strobes four times: +600 nA, D, -600 nA, D, so that each decision at D follows a 1 and
* a 0 whatever D is; "above" when both decisions at D are 1. 10 halvings of +-512 nA: 1 nA, about
* 13 sigma of th_plus at ff_1v98_0C, its widest corner. Base 1 uA is search +'s point (YO's
* current and IREF); base 0 leaves both inputs on their pedestals, search -'s point and the null's.
let vs = @VDD@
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
  echo "error: comparator threshold outside +-512 nA"
  quit 1
end
let th = (lo + hi)/2
if $base = 0
  echo "th_minus = $&th"
else
  echo "th_plus = $&th"
end
end
