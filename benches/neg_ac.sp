* neg_ac: the negative mode's loop on 1 pF beside its parallel resistor
* ============================================================================
* neg_ac.sp                  negative mode: admittance, margin, step
* ============================================================================
.include benches/neg/rig.cir

.control
set num_threads=1

* ---- results, in the const plot before the first analysis ------------------------------
let vs = 0
let lo = 0
let hi = 63
let code = 0
let rk = 0
let rk1 = 0
let rk2 = 0
let k = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let null_f = 31
op
let vs[0] = v(vddr)

* ---- positive mode, null at 31 (the null's result with nominal devices) ----------------
alter vrfw dc = $&vs
alter vrrv dc = 0
let b0[0] = (null_f - 2*floor(null_f/2))*vs
let b1[0] = (floor(null_f/2) - 2*floor(null_f/4))*vs
let b2[0] = (floor(null_f/4) - 2*floor(null_f/8))*vs
let b3[0] = (floor(null_f/8) - 2*floor(null_f/16))*vs
let b4[0] = (floor(null_f/16) - 2*floor(null_f/32))*vs
let b5[0] = floor(null_f/32)*vs
alter vrn0 dc = $&b0
alter vrn1 dc = $&b1
alter vrn2 dc = $&b2
alter vrn3 dc = $&b3
alter vrn4 dc = $&b4
alter vrn5 dc = $&b5

* ---- the code for 200 kOhm: the block's two-point R over +-200 mV falls as the code rises
repeat 8
  if hi - lo > 1
    let code[0] = floor((lo + hi)/2)
    let b0[0] = (code - 2*floor(code/2))*vs
    let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
    let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
    let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
    let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
    let b5[0] = floor(code/32)*vs
    alter vrp0 dc = $&b0
    alter vrp1 dc = $&b1
    alter vrp2 dc = $&b2
    alter vrp3 dc = $&b3
    alter vrp4 dc = $&b4
    alter vrp5 dc = $&b5
    dc vrsw -0.2 0.2 0.4
    let rk[0] = (v(rx)[1] - v(ry)[1] - v(rx)[0] + v(ry)[0]) / (i(vrax)[1] - i(vrpa)[1] - i(vrax)[0] + i(vrpa)[0]) / 1000
    if rk >= 200
      let lo[0] = code
    else
      let hi[0] = code
    end
  end
end
let k[0] = 0
repeat 2
  let code[0] = lo + k*(hi - lo)
  let b0[0] = (code - 2*floor(code/2))*vs
  let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
  let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
  let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
  let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
  let b5[0] = floor(code/32)*vs
  alter vrp0 dc = $&b0
  alter vrp1 dc = $&b1
  alter vrp2 dc = $&b2
  alter vrp3 dc = $&b3
  alter vrp4 dc = $&b4
  alter vrp5 dc = $&b5
  dc vrsw -0.2 0.2 0.4
  let rk2[0] = (v(rx)[1] - v(ry)[1] - v(rx)[0] + v(ry)[0]) / (i(vrax)[1] - i(vrpa)[1] - i(vrax)[0] + i(vrpa)[0]) / 1000
  if k = 0
    let rk1[0] = rk2
  end
  let k[0] = k + 1
end
let code[0] = hi
if abs(rk1 - 200) < abs(rk2 - 200)
  let code[0] = lo
end
let b0[0] = (code - 2*floor(code/2))*vs
let b1[0] = (floor(code/2) - 2*floor(code/4))*vs
let b2[0] = (floor(code/4) - 2*floor(code/8))*vs
let b3[0] = (floor(code/8) - 2*floor(code/16))*vs
let b4[0] = (floor(code/16) - 2*floor(code/32))*vs
let b5[0] = floor(code/32)*vs
alter vrp0 dc = $&b0
alter vrp1 dc = $&b1
alter vrp2 dc = $&b2
alter vrp3 dc = $&b3
alter vrp4 dc = $&b4
alter vrp5 dc = $&b5
echo "code = $&code"
echo "null_code = $&null_f"

* ---- admittance at the pins, 100 Hz to 100 MHz, v = 0, +150, -150 mV --------------------
* negative mode: the block and the poly together (the net load); positive mode: the block alone,
* the poly's branch taken out, with the crossed pair present and off
alter vrsw ac = 1
foreach neg 1 0
  if $neg = 1
    set mode = neg
    alter vrfw dc = 0
    alter vrrv dc = $&vs
  else
    set mode = pos
    alter vrfw dc = $&vs
    alter vrrv dc = 0
  end
  foreach vb 0 0.15 -0.15
    alter vrsw dc = $vb
    if $vb = 0
      set tag = 0
    end
    if $vb = 0.15
      set tag = p150
    end
    if $vb = -0.15
      set tag = m150
    end
    ac dec 20 100 100e6
    if $neg = 1
      let y = i(vrax) / (v(rx) - v(ry))
    else
      let y = (i(vrax) - i(vrpa)) / (v(rx) - v(ry))
    end
    wrdata {$mode}_y_{$tag}.txt y
  end
end

* ---- step: 1 pF at X behind 1 MOhm, Y at 0.9 V behind 1 kOhm, negative mode -----------
* a 350 mV step takes X about 100 mV up; 8.5 us is about nine time constants of the slowest net
* (600 kOhm of poly and core beside 1 MOhm, 2.3 pF with the pin's own); the rig's supply and bias
* hold their DC values through the transient
alter vrfw dc = 0
alter vrrv dc = $&vs
alter vrsw dc = 0
alter @vddr[pwl] = [ 0 $&vs 1 $&vs ]
alter @ibr[pwl] = [ 0 1u 1 1u ]
alter @irr[pwl] = [ 0 1u 1 1u ]
alter @vrsw[pwl] = [ 0 0 0.5u 0 0.51u 0.35 ]
alter erx gain = 1
alter ery gain = 0
alter rrx = 1meg
tran 2n 9u
wrdata step.txt time v(rx)
quit 0
.endc
.end
