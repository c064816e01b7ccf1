* ============================================================================
* check.ctl                  mc_trim step 2: the rig at the predicted codes
* ============================================================================
* ---- the null state: "nchk N I(INA) I(INB)" ----------------------------------
* resistor code 32, null code @NULL@, as the null ends
let nc = @NULL@
let code = 32
let k[0] = 0
while k < 6
  let vb[0] = (floor(nc/(2^k)) - 2*floor(nc/(2^(k+1))))*vs
  alter vn$&k dc = $&vb
  let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
  alter vp$&k dc = $&vb
  let k[0] = k + 1
end
alter vtr dc = @VDD@
alter vnu dc = @VDD@
alter vph dc = 0
alter von dc = @VDD@
op
let ia[0] = i(vma)
let ib[0] = i(vmb)
echo "nchk $&nc $&ia $&ib"
destroy all

* ---- the searches: "chk PH CODE I(INA) I(INB)" -------------------------------
* search + at each of its predicted codes, then search -, the null DAC at the null's code rescaled
* for each code (far_sar's table); the rows are written by run.py
alter vnu dc = 0
@ROWS@
