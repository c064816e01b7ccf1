* far_bias: bias currents of the far resistor, all mirrored from the 1.0 uA IBIAS pin.
* IBIAS (1.0 uA +-20% into the pin) -> cascoded NMOS diode MN0/MN0C. No self-biased loop: every
* branch is a copy of IBIAS.
*   IB_DAC   : NMOS output MN2 cascoded by MN2C, sinks 1.0 uA from far_dac's PMOS diode
*   IBN_CORE : PMOS output MP1, sources 1.0 uA into the core's NMOS diode
*   IBN_CMP  : PMOS output MP2, sources 1.0 uA into the comparator's NMOS diode
*   IBN_NULL : PMOS output MP4 (ten MP0 units in series), sources 0.1 uA into far_null's reference stack
* Supply: MP0 1.0 + MP1 1.0 + MP2 1.0 + MP3 0.5 + MP4 0.1 = 3.6 uA from VDD (IB_DAC's 1.0 uA is drawn
* from VDD through far_dac; IBIAS comes from outside).
* Device sizes: mirror pairs are equal W/L, separate instances (separate mismatch draws).
.subckt far_bias IBIAS IB_DAC IBN_CORE IBN_CMP IBN_NULL VDD VSS
* ---- NMOS mirror from IBIAS ----
* W/L 4/8: moderate inversion at 1 uA (VGS ~0.67-0.70 V), 32 um2 for ~1% current matching;
* cascoded by MN0C like MN2, so both see the same VDS (~0.24 V) and IB_DAC copies IBIAS within 0.1%
XMN0  N0     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input cascode, equal to MN2C; the diode loop closes from its drain (the pin) to MN0's gate
XMN0C IBIAS  VCN   N0  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy into the PMOS diode MP0: same W/L as MN0
XMN1  VGP    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IB_DAC sink: same W/L as MN0; its drain held near 0.2 V by the cascode MN2C
XMN2  NC2    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode: short (L=1) and wide enough for ~0.1 V VDS(sat); keeps IB_DAC >= 0.3 V compliant
XMN2C IB_DAC VCN   NC2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- PMOS mirror ----
* diode fed by MN1; W/L 4/8: VSG ~1.25 V, gate VGP >= 0.3 V at 1.62 V so MN1 stays saturated
XMP0  VGP    VGP   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* core bias source, equal to MP0; L=8 for output resistance (load diode near 0.6-0.8 V)
XMP1  IBN_CORE VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator bias source, equal to MP0
XMP2  IBN_CMP  VGP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* null DAC reference: 1/10 of MP0 as ten MP0 units in series (a narrow copy is off by 50-150% from the
* narrow-width effect); the pin sits near 1.0-1.1 V, so the stack keeps ~0.5 V of VSD at 1.62 V
XMP40 P41      VGP VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP41 P42      VGP P41  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP42 P43      VGP P42  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP43 P44      VGP P43  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44 P45      VGP P44  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP45 P46      VGP P45  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP46 P47      VGP P46  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP47 P48      VGP P47  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP48 P49      VGP P48  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP49 IBN_NULL VGP P49  VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- NMOS cascode gate VCN = VGS + ~0.2 V ----
* half of MP0 (W 2): 0.5 uA for the cascode bias branch
XMP3  VCN    VGP   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow long diode: at 0.5 uA its VGS is ~0.18 V above MN2C's, which sets MN2's VDS
XMN3D VCN    VCN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- wire loads ----
Cw_vgn IBIAS VSS 5f $ wire load estimate, remove when drawn
Cw_vgp VGP   VDD 5f $ wire load estimate, remove when drawn
Cw_vcn VCN   VSS 3f $ wire load estimate, remove when drawn
Cw_nc2 NC2   VSS 2f $ wire load estimate, remove when drawn
Cw_n0  N0    VSS 2f $ wire load estimate, remove when drawn
.ends far_bias
