* ============================================================================
* squarer.cir                far_squarer alone into its next stage
* ============================================================================
* squarer block bench (model): far_squarer alone with its tail bias, gates at 0.9 V +- v/2 through 1 kOhm,
* each drain into a copy of its next stage's input (far_sqrt: PMOS W/L 2/1 whose gate is driven by an
* LVT follower from the drain, so the drain sits where it sits in the core). The tail's bias gate NB is a
* copy of far_core's bias diode (nfet_01v8 W=10 L=1) fed 1.0 uA by far_bias from IBIAS (1.0 uA, 10 kOhm).
* Ammeters Vma, Vmb carry IOUT_A, IOUT_B (positive = into the squarer's drain).
Vdd  vdd  0 @VDD@
Vddl vddl 0 @VDD@
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* far_dac's input diode stands for the IB_DAC load (a PMOS diode), the comparator's bias diode for IBN_CMP
XLD ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the core's bias diode (as XNB in far_core)
XNBA ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBB ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsq xg yg da db ibc vdd 0 far_squarer
* gates: 0.9 V +- v/2 (v = voltage of Vsw) through 1 kOhm
Vcm cm 0 0.9
Vsw sw 0 0
Ex xs cm sw 0 0.5
Ey ys cm sw 0 -0.5
Rx xs xg 1k
Ry ys yg 1k
* next stage of each drain: far_sqrt's follower-driven PMOS mirror input (MPI, MF, MFS)
Vma dla da 0
XPA1 dla gpa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 dla gpa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFA vdd dla gpa 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA gpa ibc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vmb dlb db 0
XPB1 dlb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 dlb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFB vdd dlb gpb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB gpb ibc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
