* ============================================================================
* tables.ctl                 mc_trim run 2: search tables after the null
* ============================================================================
set num_threads=1
* KLU and straight to gmin stepping, as in run 1
option klu noopiter

* ---- const-plot vectors, written by index ------------------------------------
let vs = @VDD@
let nc = @NULL@
let code = 32
let k = 0
let vb = 0
let phv = 0
let ia = 0
let ib = 0

* ---- null code @NULL@ on N0..N5 ----------------------------------------------
while k < 6
  let vb[0] = (floor(nc/(2^k)) - 2*floor(nc/(2^(k+1))))*vs
  alter vn$&k dc = $&vb
  let k[0] = k + 1
end

* ---- null row again: "nchk N I(INA) I(INB)" ----------------------------------
* the null state at code 32, as run 1 read it: the same draw gives the same currents
alter vtr dc = @VDD@
alter vnu dc = @VDD@
alter vph dc = 0
alter von dc = @VDD@
op
let ia[0] = i(vma)
let ib[0] = i(vmb)
echo "nchk $&nc $&ia $&ib"
destroy all

* ---- tables: "tab PH CODE I(INA) I(INB)" -------------------------------------
* TRIM = 1, NUL = 0, PH = 0 (search +) and 1 (search -), comparator on, latch in reset
alter vnu dc = 0
foreach ph 0 1
  let phv[0] = $ph*vs
  alter vph dc = $&phv
  let code[0] = 0
  repeat 64
    let k[0] = 0
    while k < 6
      let vb[0] = (floor(code/(2^k)) - 2*floor(code/(2^(k+1))))*vs
      alter vp$&k dc = $&vb
      let k[0] = k + 1
    end
    op
    let ia[0] = i(vma)
    let ib[0] = i(vmb)
    echo "tab $ph $&code $&ia $&ib"
    destroy all
    let code[0] = code + 1
  end
end
quit 0
