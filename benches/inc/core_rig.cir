* ============================================================================
* core_rig.cir               far_core with far_dac and far_bias
* ============================================================================

* ---- supplies: one source a block, so each block's current is read -----------
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}

* ---- bias: IBIAS 1.0 uA through 10 kOhm --------------------------------------
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vddb 0 far_bias
* next stages of IBN_NULL (far_null's reference, 0.1 uA) and IBN_CMP (the comparator's diode)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xlm  ibm  ibm  0 0 sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- DAC and core, gates and outputs joined at each pin (normal use) ---------
Xdac d0 d1 d2 d3 d4 d5 dh ibdac ioa iob vddd 0 far_dac
Xdut x y x y ioa iob ibc vdd 0 far_core

* ---- pins: 0.9 V +- v/2 through 1 kOhm, v the voltage of Vsw -----------------
* Ex, Ey gains: 0.5, -0.5 differential; 1, 0 single-ended
Vcm cm 0 0.9
Vsw sw 0 0 pwl(0 0 1 0)
Ex  xs cm sw 0 0.5
Ey  ys cm sw 0 -0.5
* ammeters at the sources
Vax xs xs2 0
Vay ys ys2 0
Rx  xs2 x 1k
Ry  ys2 y 1k

* ---- code inputs: DC sources, 2 kOhm, kit buffers ----------------------------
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
Xb0 a0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_1
* the DAC's half step on, as after DONE
Vph ph 0 {vdd}
Rph ph ah 2k
Xbh ah 0 0 vddl vddl dh sky130_fd_sc_hd__buf_1
