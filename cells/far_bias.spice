* ============================================================================
* far_bias.spice             bias currents, all copies of IBIAS
* ============================================================================
.subckt far_bias IBIAS IB_DAC IBN_CORE IBN_CMP IBN_NULL VDD VSS
* No self-biased loop: every branch is a copy of IBIAS. Mirror pairs are equal W/L as separate
* instances, so each draws its own mismatch. From VDD: 3.6 uA (MP0 1.0, MP1 1.0, MP2 1.0, MP3 0.5,
* MP4 0.1), plus IB_DAC's 1.0 uA through far_dac.

* ---- NMOS mirror from IBIAS --------------------------------------------------
* 4/8 at 1 uA: moderate inversion (VGS ~0.67-0.70 V), 32 um2 for ~1% matching. Cascoded like
* MN2, so both see the same VDS (~0.24 V) and IB_DAC copies IBIAS within 0.1%.
XMN0  N0     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0C IBIAS  VCN   N0  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to MN2C; loop closes at the pin
XMN1  VGP    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy into MP0
XMN2  NC2    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IB_DAC sink, drain near 0.2 V
XMN2C IB_DAC VCN   NC2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ~0.1 V VDS(sat): IB_DAC >= 0.3 V

* ---- PMOS mirror -------------------------------------------------------------
* 4/8 diode: VSG ~1.25 V, VGP >= 0.3 V at 1.62 V, so MN1 stays saturated
XMP0 VGP      VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 IBN_CORE VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ core; L = 8 for rout, load 0.6-0.8 V
XMP2 IBN_CMP  VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ comparator

* ---- null DAC reference, 1/10 of MP0 -----------------------------------------
* ten MP0 units in series: a narrow copy is off by 50-150% from the narrow-width effect
* the pin sits near 1.0-1.1 V, so the stack keeps ~0.5 V of VSD at 1.62 V
XMP40 P41      VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP41 P42      VGP P41 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP42 P43      VGP P42 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP43 P44      VGP P43 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44 P45      VGP P44 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP45 P46      VGP P45 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP46 P47      VGP P46 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP47 P48      VGP P47 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP48 P49      VGP P48 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP49 IBN_NULL VGP P49 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- NMOS cascode gate VCN, VGS + ~0.2 V -------------------------------------
XMP3 VCN VGP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of MP0: 0.5 uA
* narrow long diode: at 0.5 uA its VGS is ~0.18 V above MN2C's, which sets MN2's VDS
XMN3D VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- wire load estimates, until drawn ----------------------------------------
Cw_vgn IBIAS VSS 5f
Cw_vgp VGP   VDD 5f
Cw_vcn VCN   VSS 3f
Cw_nc2 NC2   VSS 2f
Cw_n0  N0    VSS 2f
.ends far_bias
