* ============================================================================
* dac.ctl                    DAC rows: code 0, each bit, half step
* ============================================================================
* the DAC's weights: code 0 (DH off), code 0 with DH, then each bit alone (DH off); one .op each.
* Rows "dac N = IO_A IO_B" with N = -1 for code 0, 6 for DH alone, k for bit k alone.
let vs = @VDD@
op
echo "dac -1 = $&i(vsa) $&i(vsb)"
alter vph dc = $&vs
op
echo "dac 6 = $&i(vsa) $&i(vsb)"
alter vph dc = 0
alter vp0 dc = $&vs
op
echo "dac 0 = $&i(vsa) $&i(vsb)"
alter vp0 dc = 0
alter vp1 dc = $&vs
op
echo "dac 1 = $&i(vsa) $&i(vsb)"
alter vp1 dc = 0
alter vp2 dc = $&vs
op
echo "dac 2 = $&i(vsa) $&i(vsb)"
alter vp2 dc = 0
alter vp3 dc = $&vs
op
echo "dac 3 = $&i(vsa) $&i(vsb)"
alter vp3 dc = 0
alter vp4 dc = $&vs
op
echo "dac 4 = $&i(vsa) $&i(vsb)"
alter vp4 dc = 0
alter vp5 dc = $&vs
op
echo "dac 5 = $&i(vsa) $&i(vsb)"
alter vp5 dc = 0
echo "dac_vla = $&v(la)"
