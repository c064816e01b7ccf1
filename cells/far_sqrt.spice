* ============================================================================
* far_sqrt.spice             one half's square-root circuit
* ============================================================================
.subckt far_sqrt DIN DF IO DT MOUT MFB GOUT NB VDD VSS
* NMOS with sources at VSS: the translinear loop VGS(T) = (VGS(T_OUT) + VGS(T_O))/2 has no body effect

* ---- follower-driven PMOS mirror, 1:1 ----------------------------------------
* MF lifts DIN a VGS above GP, near 1.0 V at ss_1v62_0C, so the squarer stays saturated (design review R9)
* each side four 1/1 units: W/L 4/1, near weak inversion at 0.1-1.6 uA, so a threshold error is
* more a gain error than a bend: 0.31% FS per sigma against 0.36 at 2/1 (ss_1v62_70C)
XMPIA DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIB DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIC DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPID DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOA GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOB GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOC GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOD GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- follower and the loop's dominant pole -----------------------------------
* The ~170 fF MIM at DIN puts the loop's unity gain (gm(MPI)/C ~20-30 MHz) under the pole at GP
* (gm(MF)/C(GP)); without it the loop rang and wandered at ff_1v98_0C. 6x6 left the loop 57 deg
* at ff_1v98_0C and +150 mV with the 4/1 mirror; 7x7 63 deg, for 1-2 deg of the core's margin.
XCC DIN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 2/1 lvt at 0.5 uA: gm ~15 uS sets the second pole
XMF  VDD DF GP  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMFS GP  NB VSS VSS sky130_fd_pr__nfet_01v8     w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- T_OUT and T_O diodes, one unit each -------------------------------------
* lvt 1/6: overdrive ~0.16 V at 0.5 uA (tt). L = 6 rather than 5 keeps the units nearer square
* law at the lower IO, for the copies' and T_O's share of the bend, at ~1 deg of phase margin
XTOUT GOUT GOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO   IO   IO   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- floating-gate equivalent and T ------------------------------------------
XAVG GOUT IO MOUT MFB DT NB VDD VSS far_fgavg
.ends far_sqrt
