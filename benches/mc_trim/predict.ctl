* ============================================================================
* predict.ctl                mc_trim step 2: the DAC and the core's sweeps
* ============================================================================
* ---- search + at null code @NULL@ ----------------------------------------------
* TRIM = 1, NUL = 0, PH = 0, comparator on, latch in reset, the half step off
let nc = @NULL@
let code = 0
let ica = 0
let icb = 0
let k[0] = 0
while k < 6
  let vb[0] = (floor(nc/(2^k)) - 2*floor(nc/(2^(k+1))))*vs
  alter vn$&k dc = $&vb
  let k[0] = k + 1
end
alter vtr dc = @VDD@
alter vnu dc = 0
alter vph dc = 0
alter von dc = @VDD@
alter vdh dc = 0

* ---- DAC: "dac DH CODE I(IO_A) I(IO_B) I(INA) I(INB)" -------------------------
* code 0 and each bit alone, then code 0 with the half step
foreach dh 0 0 0 0 0 0 0 1
  let vb[0] = $dh*vs
  alter vdh dc = $&vb
  let k[0] = 0
  while k < 6
    let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
    alter vp$&k dc = $&vb
    let k[0] = k + 1
  end
  op
  let ica[0] = i(vca)
  let icb[0] = i(vcb)
  let ia[0] = i(vma)
  let ib[0] = i(vmb)
  echo "dac $dh $&code $&ica $&icb $&ia $&ib"
  destroy all
  let code[0] = 2*code + (code eq 0)
  let code[0] = code*(code lt 64)
end
alter vdh dc = 0

* ---- the core's sweeps: files sweep_PH_SPLIT.txt -----------------------------
* resistor code 32, null code @NULL@; the test current adds -0.6 .. +0.6 uA to IO_A and IO_B together,
* past codes 0 and 63 (about -0.51 and +0.49 uA from code 32), with IO_A raised and IO_B lowered by
* @HALF_SPLIT@ A (split p), then the reverse (split n). Columns: the test current, I(IO_A), I(IO_B),
* I(INA), I(INB).
let code[0] = 32
let k[0] = 0
while k < 6
  let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
  alter vp$&k dc = $&vb
  let k[0] = k + 1
end
foreach ph 0 1
  let vb[0] = $ph*vs
  alter vph dc = $&vb
  alter iab dc = @HALF_SPLIT@
  dc iia -0.6u 0.6u @STEP@
  wrdata sweep_{$ph}_p.txt i(via) i(vca) i(vcb) i(vma) i(vmb)
  destroy all
  alter iab dc = -@HALF_SPLIT@
  dc iia -0.6u 0.6u @STEP@
  wrdata sweep_{$ph}_n.txt i(via) i(vca) i(vcb) i(vma) i(vmb)
  destroy all
end
alter iab dc = 0
