* ============================================================================
* offset.ctl                 model_err: core rig offset over the codes
* ============================================================================
* ---- offset at v = 0 over the codes: "off CODE I(Vax) I(Vay)" ----------------
* the core rig as in normal use (DH on); results and loop variables in the const plot
option klu noopiter
let vs = 0
let k = 0
let vb = 0
op
let vs[0] = v(vdd)
destroy all
foreach c 0 8 16 24 32 40 48 56 63
  let k[0] = 0
  while k < 6
    let vb[0] = (floor($c/(2^k)) - 2*floor($c/(2^(k+1))))*vs
    alter vp$&k dc = $&vb
    let k[0] = k + 1
  end
  op
  echo "off $c $&i(vax) $&i(vay)"
  destroy all
end
