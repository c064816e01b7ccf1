* ============================================================================
* cmp.ctl                    model_err: comparator thresholds by bisection
* ============================================================================
* ---- thresholds: "th_plus = D" (base 1 uA), "th_minus = D" (base 0) ----------
* Each run strobes four times: D + 200 nA, D, D - 200 nA, D; "above" when both decisions at D are
* 1. 8 halvings of +-128 nA: 1 nA. Base 1 uA is search +'s point (YO's current and IREF); base 0
* leaves both inputs on their pedestals, search -'s point and the null's.
let vs = @VDD@
foreach base 1e-6 0
alter ibx dc = $base
set lo = -128e-9
set hi = 128e-9
repeat 8
  let mid = ($lo + $hi)/2
  let iin = $base + mid
  alter iax dc = $&iin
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
    echo "error: wrong decision at +-200 nA"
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
if (lo lt -127.5e-9) | (hi gt 127.5e-9)
  echo "error: comparator threshold outside +-128 nA"
  quit 1
end
let th = (lo + hi)/2
if $base = 0
  echo "th_minus = $&th"
else
  echo "th_plus = $&th"
end
end
