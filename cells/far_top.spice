* ============================================================================
* far_top.spice              the whole far IP, analog and search
* ============================================================================
* The search (rtl/far_sar.sv) is an XSPICE d_cosim instance whose model card, far_sar_cosim, the deck
* gives. Logic enters the analog only through kit sky130_fd_sc_hd cells: the bridges drive kit buffers
* and gates, never an analog block.
.subckt far_top X Y IBIAS IREF VTRIM_HI VTRIM_LO CLK EN NEG DONE SAT CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 NULL0 NULL1 NULL2 NULL3 NULL4 NULL5 VDD VSS

* ---- input pins ----------------------------------------------------------------
XBCK  CLK   VSS VSS VDD VDD CKI  sky130_fd_sc_hd__buf_2
XBEN  EN    VSS VSS VDD VDD ENI  sky130_fd_sc_hd__buf_1
XBNG  NEG   VSS VSS VDD VDD NEGI sky130_fd_sc_hd__buf_1

* ---- search logic ----------------------------------------------------------------
* one input and one output vector, because Verilator orders ports by itself
* din = {cmp, en, clk}; dout = {null_dac[5:0], nulling, cmp_en, ph, trim, sat, done, code[5:0]}
.model far_abr adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.5n fall_delay=0.5n
.model far_dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n
AIN [CMPI ENI CKI] [cmp_d en_d clk_d] far_abr
ASAR [cmp_d en_d clk_d] [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cen_d ph_d trim_d sat_d done_d c5_d c4_d
+    c3_d c2_d c1_d c0_d] far_sar_cosim
AOUT [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cen_d ph_d trim_d sat_d done_d c5_d c4_d c3_d c2_d c1_d c0_d]
+    [N5R N4R N3R N2R N1R N0R NULR CENR PHR TRIMR SATR DONER C5R C4R C3R C2R C1R C0R] far_dbr

* ---- code into the DAC -------------------------------------------------------------
XBD0  C0R   VSS VSS VDD VDD D0   sky130_fd_sc_hd__buf_1
XBD1  C1R   VSS VSS VDD VDD D1   sky130_fd_sc_hd__buf_1
XBD2  C2R   VSS VSS VDD VDD D2   sky130_fd_sc_hd__buf_1
XBD3  C3R   VSS VSS VDD VDD D3   sky130_fd_sc_hd__buf_1
XBD4  C4R   VSS VSS VDD VDD D4   sky130_fd_sc_hd__buf_1
XBD5  C5R   VSS VSS VDD VDD D5   sky130_fd_sc_hd__buf_1
* the half step: off in the search, on once DONE sets the code (design review R5)
XBDH  DONER VSS VSS VDD VDD DH   sky130_fd_sc_hd__buf_1

* ---- trim steering ---------------------------------------------------------------
* TRIM gated by raw EN, so EN low releases X and Y at once
XGTR  TRIMR ENI VSS VSS VDD VDD TRIM  sky130_fd_sc_hd__and2_1
XITR  TRIM  VSS VSS VDD VDD TRIMB     sky130_fd_sc_hd__inv_1
XBPH  PHR   VSS VSS VDD VDD PH        sky130_fd_sc_hd__buf_1
XIPH  PH    VSS VSS VDD VDD PHB       sky130_fd_sc_hd__inv_1
XBCE  CENR  VSS VSS VDD VDD CMPEN     sky130_fd_sc_hd__buf_1

* ---- null steering and code ------------------------------------------------------
XGNU  NULR  ENI VSS VSS VDD VDD NUL   sky130_fd_sc_hd__and2_1
XINU  NUL   VSS VSS VDD VDD NULB      sky130_fd_sc_hd__inv_1
XBN0  N0R   VSS VSS VDD VDD U0   sky130_fd_sc_hd__buf_1
XBN1  N1R   VSS VSS VDD VDD U1   sky130_fd_sc_hd__buf_1
XBN2  N2R   VSS VSS VDD VDD U2   sky130_fd_sc_hd__buf_1
XBN3  N3R   VSS VSS VDD VDD U3   sky130_fd_sc_hd__buf_1
XBN4  N4R   VSS VSS VDD VDD U4   sky130_fd_sc_hd__buf_1
XBN5  N5R   VSS VSS VDD VDD U5   sky130_fd_sc_hd__buf_1

* ---- reversing switch: straight FWD, crossed REV -------------------------------------
* NEG acts only once DONE is high, so the trim always runs positive, and raw EN low drops it at once.
* Each pair turns on only after the other's last enable (FWDB, REVB) has left, so the pairs break
* before they make, by one and3b or nor3b delay: 0.7 ns (NEG rising) and 1.6 ns (falling) at
* mid-rail at tt, 1.2 and 2.6 ns at ss_1v62_70C.
XGNS  NEGI  DONER ENI VSS VSS VDD VDD NEGS  sky130_fd_sc_hd__and3_1
XGFW  TRIM  NEGS REVB VSS VSS VDD VDD FWD   sky130_fd_sc_hd__nor3b_1
XIFW  FWD   VSS VSS VDD VDD FWDB            sky130_fd_sc_hd__inv_1
XGRV  TRIM  NEGS FWDB VSS VSS VDD VDD REV   sky130_fd_sc_hd__and3b_1
XIRV  REV   VSS VSS VDD VDD REVB            sky130_fd_sc_hd__inv_1

* ---- output pins -----------------------------------------------------------------
XBO0  C0R   VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBO1  C1R   VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBO2  C2R   VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBO3  C3R   VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBO4  C4R   VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBO5  C5R   VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
XBDN  DONER VSS VSS VDD VDD DONE  sky130_fd_sc_hd__buf_2
XBST  SATR  VSS VSS VDD VDD SAT   sky130_fd_sc_hd__buf_2
XBU0  N0R   VSS VSS VDD VDD NULL0 sky130_fd_sc_hd__buf_2
XBU1  N1R   VSS VSS VDD VDD NULL1 sky130_fd_sc_hd__buf_2
XBU2  N2R   VSS VSS VDD VDD NULL2 sky130_fd_sc_hd__buf_2
XBU3  N3R   VSS VSS VDD VDD NULL3 sky130_fd_sc_hd__buf_2
XBU4  N4R   VSS VSS VDD VDD NULL4 sky130_fd_sc_hd__buf_2
XBU5  N5R   VSS VSS VDD VDD NULL5 sky130_fd_sc_hd__buf_2

* ---- analog blocks ---------------------------------------------------------------
XBIAS IBIAS IBD IBC IBM IBU VDD VSS far_bias
XDAC  D0 D1 D2 D3 D4 D5 DH IBD IOA IOB VDD VSS far_dac
XCORE XG YG XO YO IOA IOB IBC VDD VSS far_core
* the offset null: a floating current at the core's outputs, no switch in the resistor's path
XNUL  U0 U1 U2 U3 U4 U5 XO YO IBU VDD VSS far_null
XSW   X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB FWD FWDB REV REVB
+     VDD VSS far_trimsw
XCMP  INA INB CKI CMPEN TRIM CMPI IBM VDD VSS far_cmp

* ---- wire load estimates, until the top is drawn ---------------------------------
Cw_XG  XG  VSS 5f
Cw_YG  YG  VSS 5f
Cw_XO  XO  VSS 5f
Cw_YO  YO  VSS 5f
Cw_INA INA VSS 5f
Cw_INB INB VSS 5f
Cw_IOA IOA VSS 5f
Cw_IOB IOB VSS 5f
.ends far_top
