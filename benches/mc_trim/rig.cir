* ============================================================================
* rig.cir                    mc_trim's circuit, wired as far_top
* ============================================================================
* One circuit for every analysis of a sample, so that the prediction's sweeps, the comparator's
* thresholds, the repeat and the sweeps at the trimmed code see one mismatch draw. The instances stand
* in far_top's order; the ammeters and test sources beside them are plain sources and draw nothing.
* Kept in step with cells/far_top.spice.

* ---- supplies and references -------------------------------------------------
Vdd   vdd   0 {vdd}
Vddl  vddl  0 {vdd}
* IBIAS 1.0 uA through 10 kOhm
Ibias vddl  nib dc 1u
Rib   nib   ibias 10k
* IREF 1.0 uA, 1 GOhm of output resistance
Iref  vddl  iref dc 1u
Rro   iref  0 1G
* VTRIM_HI 1.0 V, VTRIM_LO 0.8 V, 1 kOhm each
Vhi   hip   0 1.0
Rhi   hip   vhi 1k
Vlo   lop   0 0.8
Rlo   lop   vlo 1k

* ---- the blocks --------------------------------------------------------------
Xbias ibias ibd ibc ibm ibu vdd 0 far_bias
Xdac  d0 d1 d2 d3 d4 d5 dh ibd ioa iob vdd 0 far_dac
Xcore xg yg xo yo ica icb ibc vdd 0 far_core
Xnul  u0 u1 u2 u3 u4 u5 nxo nyo ibu vdd 0 far_null
Xsw   x y xg yg xo yo vhi vlo ina inb iref trim trimb ph phb nul nulb trimb trim 0 vdd vdd 0 far_trimsw
* ammeters into the comparator, positive into it
Vma   ina   ca 0
Vmb   inb   cb 0
Xcmp  ca cb clk cmpen on cmp ibm vdd 0 far_cmp
* next stage of CMP
Xq    cmp 0 0 vddl vddl cmpq sky130_fd_sc_hd__buf_1

* ---- ammeters and test sources of the prediction -----------------------------
* into the core's IO_A and IO_B, and out of the null into XO and YO
Vca   ioa   ica 0
Vcb   iob   icb 0
Vnx   nxo   xo  0
Vny   nyo   yo  0
* beside the DAC's outputs: a test current into IO_A and its copy into IO_B, and a split current
* taken from IO_B into IO_A; zero but in the sweeps
Iia   0     iat dc 0
Via   iat   ioa 0
Fib   0     iob Via 1
Iab   iob   ioa dc 0

* ---- wire loads between blocks -----------------------------------------------
Cw_XG  xg  0 5f
Cw_YG  yg  0 5f
Cw_XO  xo  0 5f
Cw_YO  yo  0 5f
Cw_INA ina 0 5f
Cw_INB inb 0 5f
Cw_IOA ioa 0 5f
Cw_IOB iob 0 5f

* ---- pins X, Y: 0.9 V +- v/2 through 1 kOhm ----------------------------------
* v is the voltage of Vsw; ammeters Vax, Vay at the sources
Vcm   cm    0 0.9
Vsw   sw    0 0
Ex    xs    cm sw 0 0.5
Ey    ys    cm sw 0 -0.5
Vax   xs    xs2 0
Vay   ys    ys2 0
Rx    xs2   x 1k
Ry    ys2   y 1k

* ---- comparator test currents ------------------------------------------------
* on the comparator's side of the ammeters; zero while the tables are read, and Iap's PWL is zero at
* t = 0, so an .op sees none of them
* Iax: base current + the bisected difference; Iap: the conditioning steps before the first and third
* strobes, rewritten by null.ctl for each run
Iax   0     ca dc 0
Iap   0     ca pwl(0 0 50n 0 52n 600n 2.1u 600n 2.102u 0 3.1u 0 3.102u -600n 4.1u -600n 4.102u 0 5u 0)
Ibx   0     cb dc 0

* ---- logic levels: DC sources behind 2 kOhm into kit cells -------------------
* reset state: code 32, null code 32, TRIM, NUL, PH and the half step low, the comparator on
* resistor code, D0..D5
Vp0   p0    0 0
Vp1   p1    0 0
Vp2   p2    0 0
Vp3   p3    0 0
Vp4   p4    0 0
Vp5   p5    0 {vdd}
Rp0   p0    a0 2k
Rp1   p1    a1 2k
Rp2   p2    a2 2k
Rp3   p3    a3 2k
Rp4   p4    a4 2k
Rp5   p5    a5 2k
Xb0   a0 0 0 vddl vddl d0 sky130_fd_sc_hd__buf_1
Xb1   a1 0 0 vddl vddl d1 sky130_fd_sc_hd__buf_1
Xb2   a2 0 0 vddl vddl d2 sky130_fd_sc_hd__buf_1
Xb3   a3 0 0 vddl vddl d3 sky130_fd_sc_hd__buf_1
Xb4   a4 0 0 vddl vddl d4 sky130_fd_sc_hd__buf_1
Xb5   a5 0 0 vddl vddl d5 sky130_fd_sc_hd__buf_1

* null code, N0..N5
Vn0   n0    0 0
Vn1   n1    0 0
Vn2   n2    0 0
Vn3   n3    0 0
Vn4   n4    0 0
Vn5   n5    0 {vdd}
Rn0   n0    e0 2k
Rn1   n1    e1 2k
Rn2   n2    e2 2k
Rn3   n3    e3 2k
Rn4   n4    e4 2k
Rn5   n5    e5 2k
Xu0   e0 0 0 vddl vddl u0 sky130_fd_sc_hd__buf_1
Xu1   e1 0 0 vddl vddl u1 sky130_fd_sc_hd__buf_1
Xu2   e2 0 0 vddl vddl u2 sky130_fd_sc_hd__buf_1
Xu3   e3 0 0 vddl vddl u3 sky130_fd_sc_hd__buf_1
Xu4   e4 0 0 vddl vddl u4 sky130_fd_sc_hd__buf_1
Xu5   e5 0 0 vddl vddl u5 sky130_fd_sc_hd__buf_1

* steering: TRIM, PH and NUL with their complements from kit inverters
Vtr   ptr   0 0
Vph   pph   0 0
Vnu   pnu   0 0
Rtr   ptr   atr 2k
Rph   pph   aph 2k
Rnu   pnu   anu 2k
Xbtr  atr 0 0 vddl vddl trim sky130_fd_sc_hd__buf_1
Xitr  trim 0 0 vddl vddl trimb sky130_fd_sc_hd__inv_1
Xbph  aph 0 0 vddl vddl ph sky130_fd_sc_hd__buf_1
Xiph  ph 0 0 vddl vddl phb sky130_fd_sc_hd__inv_1
Xbnu  anu 0 0 vddl vddl nul sky130_fd_sc_hd__buf_1
Xinu  nul 0 0 vddl vddl nulb sky130_fd_sc_hd__inv_1

* the DAC's half step follows DONE in far_top: off in the null and the searches
Vdh   pdh   0 0
Rdh   pdh   adh 2k
Xbdh  adh 0 0 vddl vddl dh sky130_fd_sc_hd__buf_1
* the comparator's ON has its own source, so that it can run with TRIM low while its offset is bisected
Von   pon   0 {vdd}
Ron   pon   aon 2k
Xbon  aon 0 0 vddl vddl on sky130_fd_sc_hd__buf_1

* ---- CLK and CMP_EN -----------------------------------------------------------
* 1 MHz; CMP_EN rises after the first cycle and stays high, as through a search: strobes (falling CLK)
* at 1.5, 2.5, 3.5 and 4.5 us. CLK high and CMP_EN low at t = 0, so an .op sees the latch in reset
Vcks  cks   0 pwl(0 {vdd} 0.499u {vdd} 0.5u 0 0.999u 0 1u {vdd}) r=0
Vens  ens   0 pwl(0 0 1.01u 0 1.011u {vdd})
Rck   cks   acks 2k
Ren   ens   aens 2k
Xbck  acks 0 0 vddl vddl clk sky130_fd_sc_hd__buf_1
Xben  aens 0 0 vddl vddl cmpen sky130_fd_sc_hd__buf_1
