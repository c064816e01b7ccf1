* ============================================================================
* far_core.spice             drawn core: squarer, square roots, current pass
* ============================================================================
.subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS

* ---- blocks ------------------------------------------------------------------
* loop breaks joined here: DF to DIN (follower), MFB to MOUT (averager)
XSQ XG YG DA DB IBN VDD VSS far_squarer
XSA DA DA IO_A DTA MA MA GOA IBN VDD VSS far_sqrt
XSB DB DB IO_B DTB MB MB GOB IBN VDD VSS far_sqrt
XCP MA GOA MB GOB DTA DTB XO YO VCN VCP VDD VSS far_cpass

* ---- bias diode at IBN -------------------------------------------------------
* two 5/1 units, the tail's units: weak inversion at 1 uA; tails and follower sinks mirror it
XNBA IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNBB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- PMOS cascode gate VCP ---------------------------------------------------
* 1/8 at 0.5 uA (the density of 1/4 at 1 uA) against the mirrors' 16/2 at 3 uA: VCP sits
* ~0.25 V below their gates and leaves them 0.2 V of VSD. 0.5 uA, not 1, pays for the
* squarer's larger tail.
XNVP VCP IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPVP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- NMOS cascode gate VCN ---------------------------------------------------
* 0.5 uA from a mirror of the VCP diode into a 0.5/13 diode (~0.9 V): the T copies' drains sit
* near 0.4 V, close to where the P and Q diodes hold their replicas
XPVN  VCN VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
XNVN1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=13 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends far_core
