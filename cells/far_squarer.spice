* far_squarer: subtraction-free squarer of far (one pair for both halves).
* M_SA (gate XG) and M_SB (gate YG) share the source S and are their own level shifter (design review R7):
* IOUT_A,B = (beta_s/2)(Vb +/- v/2)^2 with v = VXG - VYG and Vb^2 = I_tail/beta_s - v^2/4.
* The pair sits in an isolated p-well with its body at S (no body effect, R11).
* Each side is two series units of nfet_01v8_lvt W=1 L=8 (beta_s ~ 12.5 uA/V2 at tt, the plan's value, and
* 16 um2 a side for ~1.3 mV offset sigma); the units are the common-centroid pieces of the layout.
* Ports: XG YG gates; DA DB drains (IOUT_A, IOUT_B); NB gate of the core's 1 uA bias diode; VDD VSS.
.subckt far_squarer XG YG DA DB NB VDD VSS
* squarer pair: 2 series units a side, body at S
XMSA1 DA XG SA1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA2 SA1 XG S S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1 DB YG SB1 S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB1 YG S S sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, two 4.5/1 units: 0.9 of the 1 uA bias (I_tail = beta_s*Vb^2 ~ 0.88 uA, Vb ~ 0.27 V); W/L = 9 of the diode's 10 at
* L=1, weak inversion, so VDS(sat) ~ 0.1 V. IOUT at rest sets the poles of the half that carries little
* current at +-150 mV: 8/1 left 61.7 deg on 1 pF at ss_1v62_70C, 9/1 64.6 deg for 0.9 uA more supply
XMTA S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMTB S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends far_squarer
