* ============================================================================
* pass.ctl                   model_err: pass stage rows at three codes
* ============================================================================
* ---- rows "pc N = I(Vxm) I(Vym)" ---------------------------------------------
* one .op a point; the driver writes the points: IO of the code, the squarer's currents and v
option klu noopiter
@POINTS@
