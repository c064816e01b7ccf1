* ============================================================================
* far_cmp.spice              current comparator of the trim
* ============================================================================
.subckt far_cmp INA INB CLK CMP_EN ON CMP IBN VDD VSS
* Diode-loaded inputs sensed by a cascoded lvt pair, so the latch's kickback reaches neither input
* and both inputs see the same capacitance. 8 nA (half a DAC step) at 1.0 uA is ~1 mV across
* the diodes. ON = 0: bias, tail and latch off, IBN rises to its source's rail, supply ~leakage.

* ---- bias, 1 uA from IBN -----------------------------------------------------
* lvt diode on top: IBN = NCAS = VGS(n) + VGS(lvt) ~1.15-1.3 V, the cascode gate; leaves far_bias >0.3 V
XMBC IBN IBN NB  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN NB  NB  NBS VSS sky130_fd_pr__nfet_01v8     w=2 l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail mirror diode, L = 4 to match
XMON NBS ON  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-down, ~1 mV on

* ---- tail, 2 uA --------------------------------------------------------------
* two units of the diode, switched the same way so the mirror sees equal drops
XMT1  TAIL NB TS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2  TAIL NB TS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTON TS   ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- no-bias default (design review R14) -------------------------------------
* With IBIAS open the tail has no current and the latch would decide at random. NOB rises when NB
* has no bias: a weak pull-up, on only while ON, against an lvt sink at NB that wins by ~50x when
* NB is biased near 0.65 V. XMNT then ties the pair's sources to VSS, so the input that IREF feeds
* wins, both searches keep every bit, and the trim ends at code 63 with SAT raised.
XIO ON VSS VSS VDD VDD ONB sky130_fd_sc_hd__inv_1
* pull-up 0.42/20, lvt sink, pair short
XMPU NOB  ONB VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMND NOB  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5  ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT TAIL NOB VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- pedestals, 1.0 uA into each input while ON (design review C1) -----------
* In search - YO sinks the resistor's current from INA, which also takes IREF, so each input
* needs a standing current. On in both searches, their mismatch moves the thresholds with
* opposite signs and cancels in the mean, like the offset.
XMPN PDP NB  NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the tail diode
XMPD PDP PDP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 um2 each for ~0.5% matching, long for output resistance
XMQA INA PDP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQB INB PDP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cw_PDP PDP VSS 3f

* ---- input diodes ------------------------------------------------------------
* 1.5/10: VGS near 0.75 V at 1 uA, Vov ~0.2 V, gm/I ~9, so 1% of current is ~1.1 mV;
* 15 um2 each for ~1% current mismatch
XMDA INA INA VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDB INB INB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---- preamp pair -------------------------------------------------------------
* lvt for headroom (gates at 0.75 V, tail ~0.25 V), weak inversion for gm/I ~25;
* 16 um2 each to hold the offset near 1 mV
XMPA DA INA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB DB INB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes at NCAS hold DA, DB near 0.7 V whatever the outputs do: kickback shield
XMCA OA IBN DA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB OB IBN DB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode pfet loads, gate at VSS: ~120 kOhm at tt, gain ~2 (tt) to ~3.4 (ss 0 C). W/L 0.2 keeps
* 1 uA out of saturation at ss 1.62 V, where VSG - |VT| is only ~0.5 V; long for matching.
* Outputs ~VDD - 0.1 to 0.2 V.
XMLA OA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB OB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- strobe: EV = CLKB & CMP_EN & ON -----------------------------------------
XGN CMP_EN ON  VSS VSS VDD VDD ENN sky130_fd_sc_hd__nand2_1
XGE CLK    ENN VSS VSS VDD VDD EV  sky130_fd_sc_hd__nor2_1

* ---- StrongARM latch ---------------------------------------------------------
* QA falls when OA > OB (INB's current larger), QB when OB > OA
* Weak clock switch: the pair integrates over ~10 ns before the cross pair regenerates. A strong
* one collapsed the whole latch within one edge and decided wrongly by >27 mV at ss 0 C.
XMK LT EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* The latch's offset reaches the inputs divided by the preamp's gain, 1.7 at ff 1.98 V 0 C (3.2 at
* ss 1.62 V 70 C): at 0.6 um2 the cross pair alone spread the thresholds by ~55 nA sigma there.
* lvt inputs, gates at ~1.3-1.7 V
XML1 PA OA LT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2, ~1.4 mV
XML2 PB OB LT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pair
XMN1 QA QB PA  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2, ~1.7 mV
XMN2 QB QA PB  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 QA QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2, ~2.9 mV
XMP2 QB QA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset to VDD while EV = 0, outputs and the pair's drains: no memory of the last decision
XMR1 QA EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR2 QB EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR3 PA EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR4 PB EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- SR latch behind equal inverters -----------------------------------------
* The inverters load QA and QB alike whatever CMP holds. NANDs on QA and QB loaded them by the
* held state, which gave the latch a memory of its last decision.
XIA QA VSS VSS VDD VDD QAI sky130_fd_sc_hd__inv_1
XIB QB VSS VSS VDD VDD QBI sky130_fd_sc_hd__inv_1
* QBI high (INA's current larger) sets CMP = 1, QAI high clears it
XSR1 QAI CMPN VSS VSS VDD VDD CMP  sky130_fd_sc_hd__nor2_1
XSR2 QBI CMP  VSS VSS VDD VDD CMPN sky130_fd_sc_hd__nor2_1

* ---- wire load estimates, until drawn ----------------------------------------
Cw_INA  INA  VSS 3f
Cw_INB  INB  VSS 3f
Cw_OA   OA   VSS 3f
Cw_OB   OB   VSS 3f
Cw_QA   QA   VSS 3f
Cw_QB   QB   VSS 3f
Cw_CMP  CMP  VSS 3f
Cw_CMPN CMPN VSS 3f
Cw_TAIL TAIL VSS 2f
Cw_EV   EV   VSS 3f
.ends far_cmp
