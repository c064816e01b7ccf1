* far_trimsw: trim steering of the terminals, the squarer gates, the core outputs and the comparator.
*   normal   (TRIM=0)       XG=X, YG=Y; XO=X, YO=Y; INA, INB open
*   null     (TRIM=1, NUL=1, PH=0) XG=YG=VTRIM_HI (v = 0); YO->INA, XO->VDD (dump), IREF->dump diode
*   search + (TRIM=1, PH=0) XG=VTRIM_HI, YG=VTRIM_LO; YO->INA, IREF->INB, XO->VDD (dump)
*   search - (TRIM=1, PH=1) XG=VTRIM_LO, YG=VTRIM_HI; YO->INA, IREF->INA, XO->VDD (dump)
* Both searches read YO, so the output copies' errors enter both with the same sign and leave a
* gain error of half their size instead of an offset (design review C1); in search - YO sinks the
* resistor's current from INA, which IREF and the comparator's pedestal feed.
* Built only of far_tg; TRIM/TRIMB and PH/PHB come from kit sc_hd cells outside. A path that needs
* TRIM and a phase is a phase gate in series with a TRIM gate, so every trim path is cut at TRIM = 0.
* Sense and force are separate: XG/YG draw no current, so no switch resistance enters the sensed
* voltage; XO/YO are high-impedance current outputs, so their switches' drop (<= ~1.5 uA x 8 kOhm)
* costs headroom only.
.subckt far_trimsw X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB VDD VSS
* --- squarer gates: normal path
XSXG X XG TRIMB TRIM VDD VSS far_tg
XSYG Y YG TRIMB TRIM VDD VSS far_tg
* --- squarer gates: level muxes by phase (MX = HI in search + and in the null, LO in search -; MY = LO in
* search +, HI in search - and in the null). The null holds both gates at the upper level: at the lower
* one the squarer's common source would leave its tail no headroom at ss_1v62_0C. The null's series
* and parallel gates make PH OR NUL without a logic gate
XSMXH VTRIM_HI MX PHB PH VDD VSS far_tg
XSMXL VTRIM_LO MX PH PHB VDD VSS far_tg
XSMYL VTRIM_LO MYL PHB PH VDD VSS far_tg
XSMYN MYL MY NULB NUL VDD VSS far_tg
XSMYH VTRIM_HI MY PH PHB VDD VSS far_tg
XSMYZ VTRIM_HI MY NUL NULB VDD VSS far_tg
* --- squarer gates: trim path
XSTXG MX XG TRIM TRIMB VDD VSS far_tg
XSTYG MY YG TRIM TRIMB VDD VSS far_tg
* --- core outputs: normal path (force)
XSXO X XO TRIMB TRIM VDD VSS far_tg
XSYO Y YO TRIMB TRIM VDD VSS far_tg
* --- core outputs in trim: YO to INA in both searches, XO dumped to VDD
XSTYA YO INA TRIM TRIMB VDD VSS far_tg
XSTXD XO VDD TRIM TRIMB VDD VSS far_tg
* --- reference: a TRIM gate onto IT, then INB in search +, INA in search -, a dump in the null
XSTIR IREF IT TRIM TRIMB VDD VSS far_tg
XSPIB IT ITB PHB PH VDD VSS far_tg
XSPIN ITB INB NULB NUL VDD VSS far_tg
XSMIA IT INA PH PHB VDD VSS far_tg
XSNID IT IRD NUL NULB VDD VSS far_tg
* dump diode: holds the pin near the comparator's input level (0.75-0.9 V at 1 uA) while the null runs,
* so the reference's source and the pin's capacitance see no step when search + takes it
XMRD IRD IRD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
* wire load estimates, remove when drawn
Cw_MX MX VSS 3f
Cw_MY MY VSS 3f
Cw_IT IT VSS 3f
Cw_MYL MYL VSS 2f
Cw_ITB ITB VSS 2f
.ends far_trimsw
