* ============================================================================
* far_trimsw.spice           steering of terminals, gates, outputs, reference
* ============================================================================
* Built only of far_tg; every enable and its complement come from kit sc_hd cells in far_top. A path
* that needs TRIM and a phase is a phase gate in series with a TRIM gate, so TRIM = 0 cuts every trim
* path.
.subckt far_trimsw X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB
+ FWD FWDB REV REVB VDD VSS

* ---- squarer gates: sense ----------------------------------------------------
* XG, YG draw no current, so no gate resistance enters the sensed voltage
XSXG  X        XG   TRIMB TRIM  VDD VSS far_tg
XSYG  Y        YG   TRIMB TRIM  VDD VSS far_tg

* ---- squarer gates: trim levels ------------------------------------------------
* MX: HI in search + and the null, LO in search -. MY: LO in search +, HI in search - and the null.
* The null holds both gates at the upper level: at the lower one the squarer's common source leaves
* its tail no headroom at ss_1v62_0C. The null's series and parallel gates make PH OR NUL without a
* logic gate.
XSMXH VTRIM_HI MX   PHB   PH    VDD VSS far_tg
XSMXL VTRIM_LO MX   PH    PHB   VDD VSS far_tg
XSMYL VTRIM_LO MYL  PHB   PH    VDD VSS far_tg
XSMYN MYL      MY   NULB  NUL   VDD VSS far_tg
XSMYH VTRIM_HI MY   PH    PHB   VDD VSS far_tg
XSMYZ VTRIM_HI MY   NUL   NULB  VDD VSS far_tg
XSTXG MX       XG   TRIM  TRIMB VDD VSS far_tg
XSTYG MY       YG   TRIM  TRIMB VDD VSS far_tg

* ---- core outputs: reversing switch (force only) -------------------------------
* XO, YO are high-impedance current outputs: a gate's drop (<= ~1.5 uA x 8 kOhm) costs headroom, not
* accuracy. far_top breaks the straight pair before it makes the crossed one, and back.
* straight, positive R
XSXO  X        XO   FWD   FWDB  VDD VSS far_tg
XSYO  Y        YO   FWD   FWDB  VDD VSS far_tg
* crossed, negative R; off in trim and in the positive mode
XRXO  Y        XO   REV   REVB  VDD VSS far_tg   $ far_tg as the straight pair: same drop either sign
XRYO  X        YO   REV   REVB  VDD VSS far_tg   $ off: 75 fF more on each of X, Y, XO, YO (tt)

* ---- core outputs in trim ------------------------------------------------------
* both searches read YO, so the output copies' errors enter both with one sign and leave a gain
* error of half their size, not an offset; XO dumped to VDD
XSTYA YO       INA  TRIM  TRIMB VDD VSS far_tg
XSTXD XO       VDD  TRIM  TRIMB VDD VSS far_tg

* ---- reference -----------------------------------------------------------------
* a TRIM gate onto IT, then INB in search +, INA in search -, the dump in the null
XSTIR IREF     IT   TRIM  TRIMB VDD VSS far_tg
XSPIB IT       ITB  PHB   PH    VDD VSS far_tg
XSPIN ITB      INB  NULB  NUL   VDD VSS far_tg
XSMIA IT       INA  PH    PHB   VDD VSS far_tg
XSNID IT       IRD  NUL   NULB  VDD VSS far_tg

* dump diode: holds the pin at the comparator's input level (0.75-0.9 V at 1 uA) through the null, so
* the reference and the pin's capacitance see no step when search + takes it
XMRD  IRD      IRD  VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---- wire load estimates, until drawn --------------------------------------------
Cw_MX  MX  VSS 3f
Cw_MY  MY  VSS 3f
Cw_IT  IT  VSS 3f
Cw_MYL MYL VSS 2f
Cw_ITB ITB VSS 2f
.ends far_trimsw
