* core_rig: far_core with far_dac and far_bias, as every core bench drives it.
* X and Y are driven at 0.9 V common mode +-v/2 (v is the voltage of Vsw) by two sources behind 1 kOhm each,
* with ammeters Vax and Vay at the sources; the core's gates and outputs join at each pin (normal use).
* Ex/Ey's gains give the differential (0.5, -0.5) or single-ended (1, 0) drive. The code reaches the
* DAC through kit buffers from DC sources Vp0..Vp5 behind 2 kOhm, with the half step DH on (as after
* DONE). IBIAS is 1.0 uA into far_bias through 10 kOhm; the comparator's bias diode stands for its
* next stage. Each block has its own supply source (Vdd: far_core, Vddd: far_dac, Vddb: far_bias), all
* at {vdd}, so the benches can print the current of each (design review R1).
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vddb 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* the comparator's bias diode stands for its next stage here
Xlm ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac d0 d1 d2 d3 d4 d5 dh ibdac ioa iob vddd 0 far_dac
Xdut x y x y ioa iob ibc vdd 0 far_core
* pins: 0.9 V +- v/2 through 1 kOhm (v is the voltage of Vsw; Ey's gain is set to 0 for the single-ended case)
Vcm cm 0 0.9
Vsw sw 0 0 pwl(0 0 1 0)
Ex xs cm sw 0 0.5
Ey ys cm sw 0 -0.5
Vax xs xs2 0
Vay ys ys2 0
Rx xs2 x 1k
Ry ys2 y 1k
* code inputs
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
