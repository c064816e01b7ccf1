* ============================================================================
* dac.cir                    DAC block into copies of T_O
* ============================================================================
* DAC block bench (model): far_bias + far_dac as in the core rig (IBIAS 1.0 uA through 10 kOhm), each
* output into a copy of its next stage, the T_O diode of far_sqrt (nfet_01v8_lvt W=1 L=5), through
* ammeters Vsa, Vsb (positive = into the diode). Code bits from DC sources behind 2 kOhm into kit buffers.
Vdd  vdd  0 @VDD@
Vddl vddl 0 @VDD@
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* the core's and the comparator's bias diodes
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac d0 d1 d2 d3 d4 d5 dh ibdac ioa iob vdd 0 far_dac
Vsa ioa la 0
Vsb iob lb 0
XTOA la la 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTOB lb lb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
Vp5 p5 0 0
Vph ph 0 0
Rp0 p0 a0 2k
Rp1 p1 a1 2k
Rp2 p2 a2 2k
Rp3 p3 a3 2k
Rp4 p4 a4 2k
Rp5 p5 a5 2k
Rph ph ah 2k
Xb0 a0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_1
Xb1 a1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_1
Xb2 a2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_1
Xb3 a3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_1
Xb4 a4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_1
Xb5 a5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_1
Xbh ah 0 0 vddl vddl dh sky130_fd_sc_hd__buf_1
