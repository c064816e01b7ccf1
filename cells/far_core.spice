* far_core: the drawn core of far: squarer, two square-root halves and the current-pass stage, with the
* core's own bias (one 1 uA input current IBN) and cascode gates.
* Ports: XG YG (squarer gates) XO YO (outputs: XO takes IXY in, YO gives it out) IO_A IO_B (DAC currents
* into the T_O diodes) IBN (1 uA sourced in by far_bias) VDD VSS.
.subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS
XSQ XG YG DA DB IBN VDD VSS far_squarer
* each half's loop ports joined here: DF to DIN (the follower loop), MFB to MOUT (the averager)
XSA DA DA IO_A DTA MA MA GOA IBN VDD VSS far_sqrt
XSB DB DB IO_B DTB MB MB GOB IBN VDD VSS far_sqrt
XCP MA GOA MB GOB DTA DTB XO YO VCN VCP VDD VSS far_cpass
* bias diode at IBN: nfet_01v8 W=10 L=1 as two 5/1 units (the tail's units), weak inversion at 1 uA; the tails and follower sinks mirror its gate
XNBA IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VCP: low-voltage cascode gate for the PMOS mirrors: a PMOS diode at 0.5 uA with W/L 1/8 (the density of
* 1/4 at 1 uA) against the mirrors' 16/2 at 3 uA, so VCP sits about 0.25 V below the mirrors' gates and
* leaves them 0.2 V of VSD; 0.5 uA instead of 1 pays for the squarer's larger tail
XNVP VCP IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPVP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCN: NMOS cascode gate, an nfet_01v8 diode W=0.5 L=13 at 0.5 uA (about 0.9 V) sourced by a PMOS mirror of
* the VCP diode; it holds the T copies' drains near 0.4 V, close to where the P and Q diodes hold their
* replicas
XPVN VCN VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVN1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=13 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends far_core
