* ============================================================================
* null.cir                   model_err: far_null block with far_bias
* ============================================================================
* ---- far_null block, outputs held at 0.9 V -----------------------------------
* far_bias feeds IBN_NULL as in far_top (IBIAS 1.0 uA through 10 kOhm); its other outputs into
* their next stages' diodes. Ammeters Vax, Vay hold XO and YO (positive out of the block).
Vdd  vdd  0 @VDD@
Vddl vddl 0 @VDD@
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibn vdd 0 far_bias
XLD ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnul n0 n1 n2 n3 n4 n5 xo yo ibn vdd 0 far_null
Vax xo 0 0.9
Vay yo 0 0.9

* ---- null code: DC sources behind 2 kOhm into kit buffers --------------------
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
Vp5 p5 0 0
Rp0 p0 a0 2k
Rp1 p1 a1 2k
Rp2 p2 a2 2k
Rp3 p3 a3 2k
Rp4 p4 a4 2k
Rp5 p5 a5 2k
Xb0 a0 0 0 vddl vddl n0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vddl vddl n1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vddl vddl n2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vddl vddl n3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vddl vddl n4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vddl vddl n5 sky130_fd_sc_hd__buf_1
