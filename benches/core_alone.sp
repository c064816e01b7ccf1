* core_alone: linearity of the drawn far_core alone, at the IO for 200 kOhm
* ============================================================================
* core_alone.sp              extracted core, IO bisected, +-200 mV
* ============================================================================

* ---- supply and bias currents ------------------------------------------------
* bench sources with 1 GOhm output resistance, each sourced from VDD
Vdd  vdd  0   {vdd}
Ibn  vdd  ibn dc 1u
Rbn  vdd  ibn 1G
Ioa  vdd  ioa dc 1u
Roa  vdd  ioa 1G
Iob  vdd  iob dc 1u
Rob  vdd  iob 1G

* ---- pins: 0.9 V +- v/2 through 1 kOhm, v the voltage of Vsw -----------------
Vcm  cm   0   0.9
Vsw  sw   0   0
Ex   xs   cm  sw 0 0.5
Ey   ys   cm  sw 0 -0.5
Vax  xs   xs2 0
Vay  ys   ys2 0
Rx   xs2  x   1k
Ry   ys2  y   1k

* gates and outputs joined at each pin (normal use)
Xdut x y x y ioa iob ibn vdd 0 far_core

.control
set num_threads=1
* results live in the const plot, made before the first analysis
let iscan = vector(16)
let rscan = vector(16)
let io = 0
let rk = 0
let lo = 0
let hi = 0
let k = 0
let cross = -1
let best = 0

* ---- R against IO, 16 points from 0.2 to 5 uA --------------------------------
while k < 16
  let io[0] = 0.2e-6 * 25^(k/15)
  alter ioa dc = $&io
  alter iob dc = $&io
  dc vsw -0.2 0.2 0.4
  let iscan[k] = io
  let rscan[k] = (v(x)[1] - v(y)[1] - v(x)[0] + v(y)[0]) / (i(vax)[1] - i(vax)[0]) / 1000
  let k[0] = k + 1
end

* ---- IO for 200 kOhm ---------------------------------------------------------
* R falls as IO rises: bisect in the first step that crosses 200 kOhm. A core that
* never reaches it keeps the scanned IO nearest 200 kOhm, and its own row fails.
let k[0] = 0
while k < 15
  if cross < 0
    if rscan[k] >= 200
      if rscan[k+1] < 200
        if rscan[k+1] > 0
          let cross[0] = k
        end
      end
    end
  end
  if rscan[k] > 0
    if abs(rscan[k] - 200) < abs(rscan[best] - 200)
      let best[0] = k
    end
  end
  let k[0] = k + 1
end
let io[0] = iscan[best]
if cross >= 0
  let lo[0] = iscan[cross]
  let hi[0] = iscan[cross+1]
  repeat 24
    let io[0] = sqrt(lo*hi)
    alter ioa dc = $&io
    alter iob dc = $&io
    dc vsw -0.2 0.2 0.4
    let rk[0] = (v(x)[1] - v(y)[1] - v(x)[0] + v(y)[0]) / (i(vax)[1] - i(vax)[0]) / 1000
    if rk >= 200
      let lo[0] = io
    else
      let hi[0] = io
    end
  end
  let io[0] = sqrt(lo*hi)
end

* ---- at that IO: two-point R, then the sweep for the fit ---------------------
alter ioa dc = $&io
alter iob dc = $&io
dc vsw -0.2 0.2 0.4
let rk[0] = (v(x)[1] - v(y)[1] - v(x)[0] + v(y)[0]) / (i(vax)[1] - i(vax)[0]) / 1000
echo "$&io $&rk" > bisect.txt
dc vsw -0.2 0.2 0.01
let vd = v(x) - v(y)
let ix = i(vax)
wrdata diff.txt vd ix
.endc
.end
