* ============================================================================
* far_sqrt.spice             one half's square-root circuit
* ============================================================================
.subckt far_sqrt DIN DF IO DT MOUT MFB GOUT NB VDD VSS
* NMOS with sources at VSS: the translinear loop VGS(T) = (VGS(T_OUT) + VGS(T_O))/2 has no body effect

* ---- follower-driven PMOS mirror, 1:1 ----------------------------------------
* MF lifts DIN a VGS above GP, near 1.0 V at ss_1v62_0C, so the squarer stays saturated (design review R9)
* each side two 1/1 units: W/L 2/1 keeps |VGS| near 1.1 V at 0.1-0.8 uA with little gate capacitance
* at GP, the local loop's second pole
XMPIA DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIB DIN  GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOA GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOB GOUT GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- follower and the loop's dominant pole -----------------------------------
* The ~55 fF MIM at DIN puts the loop's unity gain (gm(MPI)/C ~25 MHz) under the pole at GP
* (gm(MF)/C(GP) ~80 MHz); without it the loop rang and wandered at ff_1v98_0C. It also lags the
* signal: 6x6 left the core 2 deg less phase margin on 1 pF than 5x5.
XCC DIN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 2/1 lvt at 0.5 uA: gm ~15 uS sets the second pole
XMF  VDD DF GP  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMFS GP  NB VSS VSS sky130_fd_pr__nfet_01v8     w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- T_OUT and T_O diodes, one unit each -------------------------------------
* lvt 1/5, beta ~40 uA/V2: overdrive ~0.22 V at 1 uA. L = 5 balances the weak-inversion error
* at low IOUT against the GOUT node's pole, which the stability row needs above ~5 MHz.
XTOUT GOUT GOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTO   IO   IO   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- floating-gate equivalent and T ------------------------------------------
XAVG GOUT IO MOUT MFB DT NB VDD VSS far_fgavg
.ends far_sqrt
