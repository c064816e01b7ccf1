* ============================================================================
* cmp.cir                    model_err: far_cmp with far_bias and test currents
* ============================================================================
* ---- far_cmp at its two operating points -------------------------------------
* far_bias feeds IBN_CMP (IBIAS 1.0 uA through 10 kOhm). INA, INB: test currents with 1 GOhm and
* 0.2 pF on each input (the steering switches and wiring). CMP into a kit buffer.
Vdd   vdd   0 @VDD@
Vddl  vddl  0 @VDD@
Ibias vddl  nib dc 1u
Rib   nib   ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
XLD   ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC   ibc   ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlnl  ibnl  ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xcmp  ina inb clk cmpen on cmp ibm vdd 0 far_cmp
Xq    cmp 0 0 vddl vddl cmpq sky130_fd_sc_hd__buf_1
RA    ina 0 1G
RB    inb 0 1G
CA    ina 0 0.2p
CB    inb 0 0.2p

* ---- test currents -----------------------------------------------------------
* Iax: base + the bisected difference; Iap: the conditioning steps before the first and third
* strobes, rewritten by cmp.ctl for each run; Ibx: base
Iax   0 ina dc 0
Iap   0 ina pwl(0 0 50n 0 52n 600n 2.1u 600n 2.102u 0 3.1u 0 3.102u -600n 4.1u -600n 4.102u 0 5u 0)
Ibx   0 inb dc 0

* ---- CLK, CMP_EN, ON from kit buffers ----------------------------------------
* 1 MHz; strobes (falling CLK) at 1.5, 2.5, 3.5 and 4.5 us
Vcks  cks 0 pwl(0 @VDD@ 0.499u @VDD@ 0.5u 0 0.999u 0 1u @VDD@) r=0
Vens  ens 0 pwl(0 0 1.01u 0 1.011u @VDD@)
Vons  ons 0 @VDD@
Rck   cks acks 2k
Ren   ens aens 2k
Ron   ons aon 2k
Xbck  acks 0 0 vddl vddl clk sky130_fd_sc_hd__buf_1
Xben  aens 0 0 vddl vddl cmpen sky130_fd_sc_hd__buf_1
Xbon  aon 0 0 vddl vddl on sky130_fd_sc_hd__buf_1
