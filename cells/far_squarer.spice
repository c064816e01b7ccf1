* ============================================================================
* far_squarer.spice          subtraction-free squarer pair
* ============================================================================
.subckt far_squarer XG YG DA DB NB VDD VSS

* ---- squarer pair, body at S -------------------------------------------------
* M_SA and M_SB are their own level shifter (design review R7):
* IOUT_A,B = (beta_s/2)(Vb +- v/2)^2, v = VXG - VYG, Vb^2 = I_tail/beta_s - v^2/4
* isolated p-well, body at S: no body effect (R11)
* two series units a side, the layout's common-centroid pieces
XMSA1 DA  XG SA1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beta_s ~12.5 uA/V2 at tt
XMSA2 SA1 XG S   S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16 um2 a side, ~1.3 mV sigma
XMSB1 DB  YG SB1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB1 YG S   S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tail, two 4.5/1 units ---------------------------------------------------
* 0.9 of the 1 uA bias: I_tail = beta_s Vb^2 ~0.88 uA, Vb ~0.27 V
* W/L 9 of the diode's 10 at L = 1: weak inversion, VDS(sat) ~0.1 V
* IOUT at rest sets the poles of the half that carries little current at +-150 mV:
* 8/1 left 61.7 deg on 1 pF at ss_1v62_70C, 9/1 64.6 deg for 0.9 uA more supply
XMTA S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMTB S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends far_squarer
