* ============================================================================
* sqrtcp.ctl                 pass stage rows, one .op a point
* ============================================================================
* one .op a point: the squarer bench's IOUT_A, IOUT_B and v (lines written by the driver);
* rows "sc N = IXY" with IXY the current into XO
@POINTS@
