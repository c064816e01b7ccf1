* ============================================================================
* far_tg.spice               transmission gate of kit devices
* ============================================================================
.subckt far_tg A B EN ENB VDD VSS
* It must pass 0.7-1.0 V at 1.62 V, where both halves sit near threshold at ss 0 C (nfet with
* ~0.9 V VSB, pfet |VT| ~1.1 V): the widths buy the on-resistance. At most ~1.5 uA into a
* high-impedance output or a gate, so the resistance costs millivolts of headroom, not accuracy.
* At ss_1v62_0C, 1 uA: 0.3 kOhm at 0.7 V, ~8 kOhm at the 0.9 V crossover, 1.7 kOhm at 1.0 V.

* ---- nfet: the low end, 0.6-0.9 V --------------------------------------------
* L = 0.15 for the lower VT at minimum length; a few pA of leakage at 1.2 V across, ff 0 C
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6

* ---- pfet: the high end, 0.9-1.0 V -------------------------------------------
* L = 0.18, not 0.15: with 1.2 V across (the dump switch) it leaks ~3 pA at ff_1v98_0C, 3 nA at
* 0.15. 2.5x the nfet's width for the lower mobility.
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=29 as=29 pd=212 ps=212
.ends far_tg
