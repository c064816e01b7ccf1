* far_top: the whole far IP: a self-calibrating 200 kOhm floating active resistor between X and Y.
* Analog blocks as transistors; the search (rtl/far_sar.sv) as an XSPICE d_cosim instance whose model
* card, far_sar_cosim, the deck gives (it names the Verilator library built by `make cosim`).
* Logic enters the analog only through kit sky130_fd_sc_hd cells: the bridges drive kit buffers and
* gates, never an analog block. CLK and EN pins are buffered by kit cells before the logic and the
* comparator see them. TRIM is gated by raw EN (kit and2), so EN low releases X and Y at once.
* Ports: X Y IBIAS IREF VTRIM_HI VTRIM_LO CLK EN DONE SAT CODE0..CODE5 NULL0..NULL5 VDD VSS (doc/ports.md).
.subckt far_top X Y IBIAS IREF VTRIM_HI VTRIM_LO CLK EN DONE SAT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ NULL0 NULL1 NULL2 NULL3 NULL4 NULL5 VDD VSS
* ---- input pins: kit buffers
XBCK CLK VSS VSS VDD VDD CKI sky130_fd_sc_hd__buf_2
XBEN EN VSS VSS VDD VDD ENI sky130_fd_sc_hd__buf_1
* ---- the search logic: one input and one output vector (Verilator orders ports by itself)
* din = {cmp, en, clk}; dout = {null_code[5:0], nulling, cmp_en, ph, trim, sat, done, code[5:0]}
.model far_abr adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.5n fall_delay=0.5n
.model far_dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n
AIN [CMPI ENI CKI] [cmp_d en_d clk_d] far_abr
ASAR [cmp_d en_d clk_d] [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cen_d ph_d trim_d sat_d done_d c5_d c4_d
+    c3_d c2_d c1_d c0_d] far_sar_cosim
AOUT [n5_d n4_d n3_d n2_d n1_d n0_d nul_d cen_d ph_d trim_d sat_d done_d c5_d c4_d c3_d c2_d c1_d c0_d]
+    [N5R N4R N3R N2R N1R N0R NULR CENR PHR TRIMR SATR DONER C5R C4R C3R C2R C1R C0R] far_dbr
* ---- logic into analog through kit cells
XBD0 C0R VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1
XBD1 C1R VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
XBD2 C2R VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
XBD3 C3R VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
XBD4 C4R VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
XBD5 C5R VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_1
* the DAC's half step follows DONE: off in the search, on once the code is set (design review R5)
XBDH DONER VSS VSS VDD VDD DH sky130_fd_sc_hd__buf_1
XGTR TRIMR ENI VSS VSS VDD VDD TRIM sky130_fd_sc_hd__and2_1
XITR TRIM VSS VSS VDD VDD TRIMB sky130_fd_sc_hd__inv_1
XBPH PHR VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_1
XIPH PH VSS VSS VDD VDD PHB sky130_fd_sc_hd__inv_1
XBCE CENR VSS VSS VDD VDD CMPEN sky130_fd_sc_hd__buf_1
* the null's steering, gated by raw EN like TRIM; its code into far_null
XGNU NULR ENI VSS VSS VDD VDD NUL sky130_fd_sc_hd__and2_1
XINU NUL VSS VSS VDD VDD NULB sky130_fd_sc_hd__inv_1
XBN0 N0R VSS VSS VDD VDD U0 sky130_fd_sc_hd__buf_1
XBN1 N1R VSS VSS VDD VDD U1 sky130_fd_sc_hd__buf_1
XBN2 N2R VSS VSS VDD VDD U2 sky130_fd_sc_hd__buf_1
XBN3 N3R VSS VSS VDD VDD U3 sky130_fd_sc_hd__buf_1
XBN4 N4R VSS VSS VDD VDD U4 sky130_fd_sc_hd__buf_1
XBN5 N5R VSS VSS VDD VDD U5 sky130_fd_sc_hd__buf_1
* ---- outputs: kit buffers drive the pins
XBO0 C0R VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBO1 C1R VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBO2 C2R VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBO3 C3R VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBO4 C4R VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBO5 C5R VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
XBDN DONER VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
XBST SATR VSS VSS VDD VDD SAT sky130_fd_sc_hd__buf_2
XBU0 N0R VSS VSS VDD VDD NULL0 sky130_fd_sc_hd__buf_2
XBU1 N1R VSS VSS VDD VDD NULL1 sky130_fd_sc_hd__buf_2
XBU2 N2R VSS VSS VDD VDD NULL2 sky130_fd_sc_hd__buf_2
XBU3 N3R VSS VSS VDD VDD NULL3 sky130_fd_sc_hd__buf_2
XBU4 N4R VSS VSS VDD VDD NULL4 sky130_fd_sc_hd__buf_2
XBU5 N5R VSS VSS VDD VDD NULL5 sky130_fd_sc_hd__buf_2
* ---- analog blocks
XBIAS IBIAS IBD IBC IBM IBU VDD VSS far_bias
XDAC D0 D1 D2 D3 D4 D5 DH IBD IOA IOB VDD VSS far_dac
XCORE XG YG XO YO IOA IOB IBC VDD VSS far_core
* the offset null: a floating current at the core's outputs, no switch in the resistor's path
XNUL U0 U1 U2 U3 U4 U5 XO YO IBU VDD VSS far_null
XSW X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB VDD VSS far_trimsw
XCMP INA INB CKI CMPEN TRIM CMPI IBM VDD VSS far_cmp
* wire load estimates between blocks (remove when the top is drawn)
Cw_XG XG VSS 5f
Cw_YG YG VSS 5f
Cw_XO XO VSS 5f
Cw_YO YO VSS 5f
Cw_INA INA VSS 5f
Cw_INB INB VSS 5f
Cw_IOA IOA VSS 5f
Cw_IOB IOB VSS 5f
.ends far_top
