* ============================================================================
* null.ctl                   model_err: null rows at code 0 and each bit
* ============================================================================
* ---- rows "nrow K = I(Vax) I(Vay)" -------------------------------------------
* K = -1 code 0, k = bit k alone, 63 all bits (the superposition check)
option klu noopiter
let vs = @VDD@
op
echo "nrow -1 = $&i(vax) $&i(vay)"
destroy all
foreach k 0 1 2 3 4 5
  alter vp$k dc = $&vs
  op
  echo "nrow $k = $&i(vax) $&i(vay)"
  destroy all
  alter vp$k dc = 0
end
foreach k 0 1 2 3 4 5
  alter vp$k dc = $&vs
end
op
echo "nrow 63 = $&i(vax) $&i(vay)"
