* ============================================================================
* far_squarer.spice          subtraction-free squarer pair
* ============================================================================
.subckt far_squarer XG YG DA DB NB VDD VSS

* ---- squarer pair, body at S -------------------------------------------------
* M_SA and M_SB are their own level shifter (design review R7):
* IOUT_A,B = (beta_s/2)(Vb +- v/2)^2, v = VXG - VYG, Vb^2 = I_tail/beta_s - v^2/4
* isolated p-well, body at S: no body effect (R11)
* two series units a side, the layout's common-centroid pieces
XMSA1 DA  XG SA1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beta_s ~26 uA/V2 at tt
XMSA2 SA1 XG S   S sky130_fd_pr__nfet_01v8_lvt w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 7 um2 a side, ~2 mV sigma
XMSB1 DB  YG SB1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB1 YG S   S sky130_fd_pr__nfet_01v8_lvt w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tail, two 7.4/1 units ---------------------------------------------------
* K = 2 beta_s ~52 uA/V2 against IO ~0.5 uA nominal (K IO = 2.5e-11), and I_tail ~1.5 uA, so
* IOUT at rest (I_tail/2) equals IO near the slow hot corner's code: the averager's pairs sit at
* their centre, where a tail or mirror error moves M by an amount nearly independent of v
* W/L 14.8 against the diode's 10 at L = 1: Vb ~0.21 V at tt, 0.25 V at ss_1v62_70C
XMTA S NB VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.15 as=2.15 pd=15.38 ps=15.38
XMTB S NB VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.15 as=2.15 pd=15.38 ps=15.38
.ends far_squarer
