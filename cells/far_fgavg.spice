* ============================================================================
* far_fgavg.spice            five-transistor floating-gate equivalent
* ============================================================================
.subckt far_fgavg G1 G2 M MFB D NB VDD VSS
* Two matched source-coupled pairs with equal tails, summed onto M by a PMOS mirror, settle where
* f(VG1 - VM) = -f(VG2 - VM), so VM = (VG1 + VG2)/2 whatever the pairs' law. T then carries
* I_T = (4 beta/2)((VGS_OUT + VGS_O)/2 - VT)^2 = IOUT + IO + 2 sqrt(IOUT IO).

* ---- averaging quad, common-centroid -----------------------------------------
* each device two 5/1 lvt units, weak inversion: high gm/I, and a VGS low enough that the
* common sources leave the tails >= 50 mV of saturation margin at v = +-200 mV (4/2 kept
* 19 mV at ff_1v98_0C); 10 um2 against ~1.7 mV offset, which the two searches cancel
XMG1A PD G1  C1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMG1B PD G1  C1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM1A M  MFB C1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM1B M  MFB C1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMG2A PD G2  C2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMG2B PD G2  C2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2A M  MFB C2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2B M  MFB C2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- equal tails, ~1 uA each -------------------------------------------------
* The pairs' gm sets the pole at M, which carries the gates of T and its copy (8 units); at
* 0.25 uA the core's phase margin on 1 pF was 28 deg. A tail's current error bends the line as
* the mirror's does (0.8% FS per sigma at 10/1).
* 13/2 as two 6.5/2 units: 2.6x the area at the diode's current (L = 2 carries more per square
* than the L = 1 diode); 20/2 drew 1.5 uA, 40/4 left 22 mV of saturation margin at ff_1v98_0C
XMC1A C1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMC1B C1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMC2A C2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMC2B C2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58

* ---- PMOS mirror: G-side drains onto M ---------------------------------------
* Its current error reaches M through the weak-inversion pairs, whose slope changes with the
* bias across them, so it bends the line: 1.0% FS per sigma at 2/2.
* 8/8 as two 4/8 units, interdigitated: W/L 1 for PD's headroom (4/8 put MG2 in triode) at 16x
* the area, 0.73 mV sigma, 0.28% FS
XMPDA PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDB PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPMA M  PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPMB M  PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- T: 4 units of the square-root cell's unit, gate at M --------------------
XT1 D M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 D M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 D M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 D M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends far_fgavg
