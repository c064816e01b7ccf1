* ============================================================================
* sweep.ctl                  mc_trim step 3: sweeps and offsets after trim
* ============================================================================
* ---- trimmed code @CODE@, null DAC @NULL_DAC@ (the null's @NULL@ rescaled) -----
let nc = @NULL@
let nd = @NULL_DAC@
let code = @CODE@
let k[0] = 0
while k < 6
  let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
  alter vp$&k dc = $&vb
  let vb[0] = (floor(nd/(2^k)) - 2*floor(nd/(2^(k+1))))*vs
  alter vn$&k dc = $&vb
  let k[0] = k + 1
end

* ---- normal use after DONE ---------------------------------------------------
* TRIM = 0, the comparator off (ON follows TRIM in far_top), the DAC's half step on
alter vph dc = 0
alter vnu dc = 0
alter vtr dc = 0
alter von dc = 0
alter vdh dc = @VDD@

* saturation margins at +-200 mV
alter vsw dc = 0.2
op
show m : vds vdsat > sat_p200.txt
destroy all
alter vsw dc = -0.2
op
show m : vds vdsat > sat_m200.txt
destroy all
alter vsw dc = 0

* sweep -200 .. +200 mV in 20 mV steps: V(X) - V(Y), I(X) into X and I(Y) out of Y
dc vsw -0.2 0.2 0.02
let vd = v(x) - v(y)
let ix = i(vax)
let iy = -i(vay)
wrdata sweep.txt vd ix iy
destroy all

* ---- offsets at codes 8, 32, 56, null code 32 and @NULL@ ---------------------
* v = -20 and +20 mV; the null held at its searched code, as at the end of the null search
foreach c 8 32 56
  let code[0] = $c
  let k[0] = 0
  while k < 6
    let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
    alter vp$&k dc = $&vb
    let vb[0] = (floor(32/(2^k)) - 2*floor(32/(2^(k+1))))*vs
    alter vn$&k dc = $&vb
    let k[0] = k + 1
  end
  dc vsw -0.02 0.02 0.04
  let vd = v(x) - v(y)
  let ix = i(vax)
  wrdata reset_c{$c}.txt vd ix
  destroy all
  let k[0] = 0
  while k < 6
    let vb[0] = (floor(nc/(2^k)) - 2*floor(nc/(2^(k+1))))*vs
    alter vn$&k dc = $&vb
    let k[0] = k + 1
  end
  dc vsw -0.02 0.02 0.04
  let vd = v(x) - v(y)
  let ix = i(vax)
  wrdata null_c{$c}.txt vd ix
  destroy all
end

* ---- untrimmed: the reset state, code 32, null code 32, half step off --------
let k[0] = 0
while k < 6
  let vb[0] = (floor(32/(2^k)) - 2*floor(32/(2^(k+1))))*vs
  alter vp$&k dc = $&vb
  alter vn$&k dc = $&vb
  let k[0] = k + 1
end
alter vdh dc = 0
dc vsw -0.2 0.2 0.04
let vd = v(x) - v(y)
let ix = i(vax)
wrdata untrimmed.txt vd ix
destroy all
