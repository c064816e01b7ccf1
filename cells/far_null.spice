* ============================================================================
* far_null.spice             floating offset-null current DAC
* ============================================================================
.subckt far_null N0 N1 N2 N3 N4 N5 XO YO IBN VDD VSS

* ---- NMOS reference: IBN = 8 units -------------------------------------------
* m with mult: one mismatch draw with the group's area, as the units drawn apart would give
* the lvt diode on top lifts the cascode gate IBN one lvt VGS above VGN, which leaves the units
* 0.38-0.44 V of VDS (an output resistance near 1.5 GOhm a unit); IBN sits at 0.97-1.10 V
XMNT  IBN IBN VGN VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=1 m=8 mult=8 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNRC VGN IBN NR  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR  NR  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=8 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- PMOS reference: 4 units sunk from eight half-units ----------------------
XMNP  NP  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=8 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPC VGP IBN NP  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half-unit u/2: 1 um2, moderate inversion; VCP leaves it 0.20-0.25 V of VSD
XMPR  PR  VGP VDD VDD sky130_fd_pr__pfet_01v8     w=0.5 l=2 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/1 at 4 u: the current density of the half-sources' cascodes, so PR sits where PX and PY do
XMPRC VGP VCP PR  VDD sky130_fd_pr__pfet_01v8     w=1   l=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- cascode gate VCP --------------------------------------------------------
* 2 u into a 0.5/40 diode, five 0.5/8 in series (the narrow bin at L = 20 um fails at ss, Pclm < 0):
* 40 times the cascodes' current density, so VCP sits one cascode VSG plus 0.20-0.25 V below VDD
XMNB  VCP VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=8 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB1 PB1 VCP VDD VDD sky130_fd_pr__pfet_01v8     w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB2 PB2 VCP PB1 VDD sky130_fd_pr__pfet_01v8     w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB3 PB3 VCP PB2 VDD sky130_fd_pr__pfet_01v8     w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB4 PB4 VCP PB3 VDD sky130_fd_pr__pfet_01v8     w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB5 VCP VCP PB4 VDD sky130_fd_pr__pfet_01v8     w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- start-up of VGP ---------------------------------------------------------
* VGP follows a VDD ramp on its ~1 pF of gates, and the 50 nA reference alone takes ~10 us to pull it
* down: while the half-units are off, MNK holds K low and MND pulls VGP down. MPK (u) outruns MNK (u/2)
* once VGP is within ~25 mV of its value; K then sits at VDD, and only MNK's u/2 flows.
XMPK  K   VGP VDD VDD sky130_fd_pr__pfet_01v8     w=0.5  l=2    m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNK1 K   VGN NK  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNK2 NK  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    ad=0.145 as=0.145 pd=1.58 ps=1.58
* with IBN open K floats near mid-rail: the inverter and MND return through ME, which VGN turns off
XMKP  KB  K   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN  KB  K   E   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND  VGP KB  E   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.3-0.5 uA at VGN: VGP then falls slowly enough for K to stop it near its value
XME   E   VGN VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- start-up of IBN and VGN -------------------------------------------------
* IBN_NULL's 0.1 uA alone takes ~10 us to charge the ~4 pF of gates on VGN and IBN. The ramp lifts S
* through CS, SB goes low and MSI pulls IBN up (VGN follows through MNT); MSD, a unit on VGN,
* discharges S once VGN reaches its value. Afterwards S sits at VSS and the kick draws no current.
* ~50 fF of gate: S follows the ramp to ~95%
XCS   VDD S   VDD VDD sky130_fd_pr__pfet_01v8     w=2.5  l=2.5  ad=0.73 as=0.73 pd=5.58 ps=5.58
XMSD  S   VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP  SB  S   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN  SB  S   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5/4: IBN and VGN come up within ~1.5 us of the kick's start
XMSI  IBN SB  VDD VDD sky130_fd_pr__pfet_01v8     w=0.5  l=4    ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- half-sources: 31.5 units into XO and into YO ----------------------------
* 63 um2 each, ~1.2% sigma: ~0.3 u sigma of I_null at the mid code
* cascode 8 x 1/1: >= 0.32 V of VSD at XO = 1.05 V and 1.62 V; each output stays over 2.5 GOhm
XMPX  PX  VGP VDD VDD sky130_fd_pr__pfet_01v8     w=0.5 l=2 m=63 mult=63 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPXC XO  VCP PX  VDD sky130_fd_pr__pfet_01v8     w=1   l=1 m=8  mult=8  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPY  PY  VGP VDD VDD sky130_fd_pr__pfet_01v8     w=0.5 l=2 m=63 mult=63 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPYC YO  VCP PY  VDD sky130_fd_pr__pfet_01v8     w=1   l=1 m=8  mult=8  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- bit inverters -----------------------------------------------------------
XIP0  B0  N0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN0  B0  N0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1  B1  N1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1  B1  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2  B2  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2  B2  N2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3  B3  N3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN3  B3  N3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4  B4  N4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN4  B4  N4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP5  B5  N5  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN5  B5  N5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- bits: units, cascode, switch pair (bit 0 to XO, bit 1 to YO) ------------
* unit u: 4 um2 in moderate inversion, ~4% sigma: ~0.3 u sigma of DNL at the MSB
* cascode 0.5/4: its gain keeps each output above 1.5 GOhm with all 63 units on it
* the switches sit above the cascode: they carry no matching and swing no bias node
XU0   S0  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=1  mult=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XC0   D0  IBN S0  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=1  mult=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX0  XO  B0  D0  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY0  YO  N0  D0  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1   S1  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=2  mult=2  ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1   D1  IBN S1  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=2  mult=2  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX1  XO  B1  D1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY1  YO  N1  D1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2   S2  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=4  mult=4  ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2   D2  IBN S2  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=4  mult=4  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX2  XO  B2  D2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY2  YO  N2  D2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3   S3  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=8  mult=8  ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3   D3  IBN S3  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=8  mult=8  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX3  XO  B3  D3  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY3  YO  N3  D3  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4   S4  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC4   D4  IBN S4  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX4  XO  B4  D4  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY4  YO  N4  D4  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU5   S5  VGN VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=8    m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC5   D5  IBN S5  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSX5  XO  B5  D5  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY5  YO  N5  D5  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- wire load estimates, until drawn ----------------------------------------
Cw_vgn VGN VSS 10f
Cw_ibn IBN VSS 10f
Cw_vgp VGP VDD 10f
Cw_vcp VCP VDD 10f
Cw_xo  XO  VSS 5f
Cw_yo  YO  VSS 5f
.ends far_null
