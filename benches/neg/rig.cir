* ============================================================================
* rig.cir                    far_top's analog blocks, static, for .ac
* ============================================================================
* A d_cosim instance cannot hold a trimmed state through .op, so the negative mode's loop is read on
* this copy of far_top's analog blocks, its levels held by kit cells and its codes set by the deck.
* Supply, bias and step sources are zero in a transient until the deck sets their PWL; their DC
* values serve .op and .ac.

* ---- supply and bias -----------------------------------------------------------
Vddr  vddr  0 dc {vdd} pwl(0 0 1 0)
Ibr   vddr  nibr dc 1u pwl(0 0 1 0)
Ribr  nibr  ribias 10k
* IREF: 1 uA with 1 GOhm, cut by the TRIM gate as after DONE
Irr   vddr  riref dc 1u pwl(0 0 1 0)
Rrro  riref 0 1G
* VTRIM_HI, VTRIM_LO: 1.0 V and 0.8 V through 1 kOhm
Vrhi  rhip  0 1.0
Rrhi  rhip  rvhi 1k
Vrlo  rlop  0 0.8
Rrlo  rlop  rvlo 1k

* ---- analog blocks, wired as in far_top ------------------------------------------
Xrbias ribias ribd ribc ribm ribu vddr 0 far_bias
Xrdac  rd0 rd1 rd2 rd3 rd4 rd5 rdh ribd rioa riob vddr 0 far_dac
Xrcore rxg ryg rxo ryo rioa riob ribc vddr 0 far_core
Xrnul  ru0 ru1 ru2 ru3 ru4 ru5 rxo ryo ribu vddr 0 far_null
Xrsw   rx ry rxg ryg rxo ryo rvhi rvlo rina rinb riref rtrim rtrimb rph rphb rnul rnulb
+      rfwd rfwdb rrev rrevb vddr 0 far_trimsw
Xrcmp  rina rinb rclk rcmpen rtrim rcmp ribm vddr 0 far_cmp
Xrlq   rcmp 0 0 vddr vddr rcmpq sky130_fd_sc_hd__inv_1
* far_top's wire load estimates
Crw_XG  rxg  0 5f
Crw_YG  ryg  0 5f
Crw_XO  rxo  0 5f
Crw_YO  ryo  0 5f
Crw_INA rina 0 5f
Crw_INB rinb 0 5f
Crw_IOA rioa 0 5f
Crw_IOB riob 0 5f

* ---- the load the mode is for ----------------------------------------------------
* 133 kOhm of kit poly beside -200 kOhm nets +400 kOhm: the core's conductance cancels two thirds of
* the resistor's. The poly's corner spread (about +-15%) keeps the net positive (260-650 kOhm).
Vrpa  rx    rxr 0
Xrpar rxr   ry 0 sky130_fd_pr__res_high_po_0p35 l=133   $ 350 Ohm/sq, 380 squares

* ---- pins: 0.9 V +- v/2 through 1 kOhm, v the voltage of Vrsw ---------------------
* ammeters at the pins; the 1 pF of the step sits on the source side of X's, so .ac reads the
* block and the poly only
Vrcm  rcm   0 0.9
Vrsw  rsw   0 dc 0 pwl(0 0 1 0)
Erx   rxs   rcm rsw 0 0.5
Ery   rys   rcm rsw 0 -0.5
Rrx   rxs   rxf 1k
Rry   rys   ryf 1k
Crl   rxf   0 1p
Vrax  rxf   rx 0
Vray  ryf   ry 0

* ---- levels: DC sources behind 2 kOhm into kit cells --------------------------------
* code, null code and the half step, set by the deck after the trim
Vrp0  rp0 0 0
Vrp1  rp1 0 0
Vrp2  rp2 0 0
Vrp3  rp3 0 0
Vrp4  rp4 0 0
Vrp5  rp5 0 0
Vrn0  rn0 0 0
Vrn1  rn1 0 0
Vrn2  rn2 0 0
Vrn3  rn3 0 0
Vrn4  rn4 0 0
Vrn5  rn5 0 0
Vrph  rpdh 0 {vdd}
Rrp0  rp0 rap0 2k
Rrp1  rp1 rap1 2k
Rrp2  rp2 rap2 2k
Rrp3  rp3 rap3 2k
Rrp4  rp4 rap4 2k
Rrp5  rp5 rap5 2k
Rrn0  rn0 ran0 2k
Rrn1  rn1 ran1 2k
Rrn2  rn2 ran2 2k
Rrn3  rn3 ran3 2k
Rrn4  rn4 ran4 2k
Rrn5  rn5 ran5 2k
Rrph  rpdh radh 2k
Xrb0  rap0 0 0 vddr vddr rd0 sky130_fd_sc_hd__buf_1
Xrb1  rap1 0 0 vddr vddr rd1 sky130_fd_sc_hd__buf_1
Xrb2  rap2 0 0 vddr vddr rd2 sky130_fd_sc_hd__buf_1
Xrb3  rap3 0 0 vddr vddr rd3 sky130_fd_sc_hd__buf_1
Xrb4  rap4 0 0 vddr vddr rd4 sky130_fd_sc_hd__buf_1
Xrb5  rap5 0 0 vddr vddr rd5 sky130_fd_sc_hd__buf_1
Xru0  ran0 0 0 vddr vddr ru0 sky130_fd_sc_hd__buf_1
Xru1  ran1 0 0 vddr vddr ru1 sky130_fd_sc_hd__buf_1
Xru2  ran2 0 0 vddr vddr ru2 sky130_fd_sc_hd__buf_1
Xru3  ran3 0 0 vddr vddr ru3 sky130_fd_sc_hd__buf_1
Xru4  ran4 0 0 vddr vddr ru4 sky130_fd_sc_hd__buf_1
Xru5  ran5 0 0 vddr vddr ru5 sky130_fd_sc_hd__buf_1
Xrbh  radh 0 0 vddr vddr rdh sky130_fd_sc_hd__buf_1

* steering after DONE: TRIM, PH, NUL, CLK, CMP_EN low; FWD or REV set by the deck
Rrlw  0    rzl 2k
Vrfw  rpfw 0 0
Vrrv  rprv 0 {vdd}
Rrfw  rpfw rafw 2k
Rrrv  rprv rarv 2k
Xrtr  rzl   0 0 vddr vddr rtrim  sky130_fd_sc_hd__buf_1
Xrtrb rtrim 0 0 vddr vddr rtrimb sky130_fd_sc_hd__inv_1
Xrph  rzl   0 0 vddr vddr rph    sky130_fd_sc_hd__buf_1
Xrphb rph   0 0 vddr vddr rphb   sky130_fd_sc_hd__inv_1
Xrnu  rzl   0 0 vddr vddr rnul   sky130_fd_sc_hd__buf_1
Xrnub rnul  0 0 vddr vddr rnulb  sky130_fd_sc_hd__inv_1
Xrck  rzl   0 0 vddr vddr rclk   sky130_fd_sc_hd__buf_2
Xrce  rzl   0 0 vddr vddr rcmpen sky130_fd_sc_hd__buf_1
Xrfw  rafw  0 0 vddr vddr rfwd   sky130_fd_sc_hd__buf_1
Xrfwb rfwd  0 0 vddr vddr rfwdb  sky130_fd_sc_hd__inv_1
Xrrv  rarv  0 0 vddr vddr rrev   sky130_fd_sc_hd__buf_1
Xrrvb rrev  0 0 vddr vddr rrevb  sky130_fd_sc_hd__inv_1
