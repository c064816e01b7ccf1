* far_cpass: far's current-pass stage (Popa 2006, section II.E), in the plan's 2(P+Q) form (design review R1).
* P = I_TA + IOUT_B and Q = I_TB + IOUT_A; X sinks P and sources Q, Y sinks Q and sources P, so
* IXY = P - Q = 2 sqrt(IO)(sqrt(IOUT_A) - sqrt(IOUT_B)) = sqrt(2 beta_s IO) v flows in at X and out at Y.
* Sinks: T of each half (its drain DTA, DTB) plus an NMOS copy of the other half's T_OUT, cascoded.
* Sources: a second copy of T and T_OUT summed into a PMOS diode (low-voltage cascoded, so that diode and
* output see the same VSD), mirrored and cascoded to the other terminal. Outputs >= 1 GOhm (design review R4).
* Ports: MA GOA MB GOB (gates of T and T_OUT of halves A, B) SXP SYQ (T_A, T_B drains: the sink sums) XO YO VCN VCP VDD VSS.
.subckt far_cpass MA GOA MB GOB SXP SYQ XO YO VCN VCP VDD VSS
* --- X sinks P: T_A (in far_sqrt) + copy of T_OUT_B, summed at SXP, cascoded to XO
XNXB SXP GOB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCX XO VCN SXP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- Y sinks Q: T_B + copy of T_OUT_A at SYQ, cascoded to YO
XNYA SYQ GOA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCY YO VCN SYQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- P replica into the PMOS diode: copy of T_A (4 units) + copy of T_OUT_B, cascoded like the sink
XPA1 SPP MA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 SPP MA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA3 SPP MA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA4 SPP MA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB SPP GOB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP PP VCN SPP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- Q replica: copy of T_B + copy of T_OUT_A
XQB1 SQQ MB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB2 SQQ MB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB3 SQQ MB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB4 SQQ MB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQA SQQ GOA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ QQ VCN SQQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- PMOS: W=16 L=2 keeps |VGS| near 1.12 V at 3 uA (ss_1v62_0C), so PP sits near 0.5 V; cascodes W=16 L=1;
* each as four 4/2 (4/1) units, interdigitated with its pair when drawn
XMPP1 PPM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP2 PPM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP3 PPM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP4 PPM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPC1 PP VCP PPM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPC2 PP VCP PPM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPC3 PP VCP PPM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPPC4 PP VCP PPM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY1 PYM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY2 PYM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY3 PYM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY4 PYM PP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYC1 YO VCP PYM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYC2 YO VCP PYM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYC3 YO VCP PYM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYC4 YO VCP PYM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQ1 QQM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQ2 QQM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQ3 QQM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQ4 QQM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQC1 QQ VCP QQM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQC2 QQ VCP QQM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQC3 QQ VCP QQM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPQC4 QQ VCP QQM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPX1 PXM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPX2 PXM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPX3 PXM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPX4 PXM QQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXC1 XO VCP PXM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXC2 XO VCP PXM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXC3 XO VCP PXM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXC4 XO VCP PXM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends far_cpass
