* ============================================================================
* sqrtcp.cir                 far_core without its squarer, fed currents
* ============================================================================
* square-root cells and current pass block bench (model): far_core_sc is far_core with its squarer taken
* out (the driver cuts the far_squarer instance from far_core's own netlist and brings its drain nets out
* as the last two ports), so the two far_sqrt, far_cpass and the core's bias lines are as drawn. Sinks
* Ida, Idb stand for the squarer at DIN_A, DIN_B (the driver sets them to the squarer bench's IOUT_A,
* IOUT_B at each v); IO is 1.0 uA into each T_O diode; XO, YO are held at 0.9 V +- v/2 as the pins hold
* them, through ammeters Vxm, Vym (positive = into XO, YO). far_bias feeds the core's bias as in the rig.
Vdd  vdd  0 @VDD@
Vddl vddl 0 @VDD@
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* far_dac's input diode stands for the IB_DAC load, the comparator's bias diode for IBN_CMP
XLD ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcs xo yo xo yo ioa iob ibc vdd 0 dina dinb far_core_sc
* the squarer's drain currents (set by the driver) and the DAC's IO
Ida dina 0 dc 0.4u
Idb dinb 0 dc 0.4u
Ioa vddl ioa dc 1u
Iob vddl iob dc 1u
* the pins
Vxo xp 0 0.9
Vyo yp 0 0.9
Vxm xp xo 0
Vym yp yo 0
