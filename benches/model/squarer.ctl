* ============================================================================
* squarer.ctl                squarer sweep over +-200 mV
* ============================================================================
* the sweep the model's squarer parameters are fitted on: v over +-200 mV in 10 mV steps, as the core's fit
op
echo "sq_vs = $&v(xsq.s)"
echo "sq_vda = $&v(da)"
dc vsw -0.2 0.2 0.01
let vd = v(xg) - v(yg)
let ia = i(vma)
let ib = i(vmb)
wrdata squarer.txt vd ia ib
