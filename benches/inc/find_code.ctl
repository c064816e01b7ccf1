*ng_script
* ============================================================================
* find_code.ctl              code nearest 200 kOhm in the core rig
* ============================================================================
* Leaves the code applied to Vp0..Vp5. Every result (vs, code, rk in kOhm, lo, hi, k, b0..b5) is a
* const-plot vector, made before the first analysis and written by index, so that the plots the
* analyses make still see it.

* ---- results -----------------------------------------------------------------
let vs = 0
let lo = 0
let hi = 63
let code = 0
let rk = 0
let rk1 = 0
let rk2 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let k = 0
op
let vs[0] = v(vdd)

* ---- bisection: the last code with R >= 200 kOhm, R falling with the code ----
* two-point R over +-200 mV
repeat 8
  if hi - lo > 1
    let code[0] = floor((lo + hi)/2)
    let b0[0] = (code - 2*floor(code/2))*vs
    let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
    let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
    let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
    let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
    let b5[0] = floor(code/32)*vs
    alter vp0 dc = $&b0
    alter vp1 dc = $&b1
    alter vp2 dc = $&b2
    alter vp3 dc = $&b3
    alter vp4 dc = $&b4
    alter vp5 dc = $&b5
    dc vsw -0.2 0.2 0.4
    let rk[0] = (v(x)[1] - v(y)[1] - v(x)[0] + v(y)[0]) / (i(vax)[1] - i(vax)[0]) / 1000
    if rk >= 200
      let lo[0] = code
    else
      let hi[0] = code
    end
  end
end

* ---- of the two codes around 200 kOhm, the nearer ----------------------------
let k[0] = 0
repeat 2
  let code[0] = lo + k*(hi - lo)
  let b0[0] = (code - 2*floor(code/2))*vs
  let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
  let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
  let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
  let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
  let b5[0] = floor(code/32)*vs
  alter vp0 dc = $&b0
  alter vp1 dc = $&b1
  alter vp2 dc = $&b2
  alter vp3 dc = $&b3
  alter vp4 dc = $&b4
  alter vp5 dc = $&b5
  dc vsw -0.2 0.2 0.4
  let rk2[0] = (v(x)[1] - v(y)[1] - v(x)[0] + v(y)[0]) / (i(vax)[1] - i(vax)[0]) / 1000
  if k = 0
    let rk1[0] = rk2
  end
  let k[0] = k + 1
end

* ---- apply it ----------------------------------------------------------------
let code[0] = hi
let rk[0] = rk2
if abs(rk1 - 200) < abs(rk2 - 200)
  let code[0] = lo
  let rk[0] = rk1
end
let b0[0] = (code - 2*floor(code/2))*vs
let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
let b5[0] = floor(code/32)*vs
alter vp0 dc = $&b0
alter vp1 dc = $&b1
alter vp2 dc = $&b2
alter vp3 dc = $&b3
alter vp4 dc = $&b4
alter vp5 dc = $&b5
