# far: block ports and conventions

## 1 Ports

Every block of far is a subcircuit, one a file in `cells/`. Supplies come last on every subcircuit,
as `VDD VSS`. Logic levels are CMOS (0 / VDD) and come from kit `sky130_fd_sc_hd` cells. Currents
are positive into the named pin unless stated otherwise. The table lists each block's ports in the
order of its `.subckt` line.

| cell | ports (in order) | notes |
|---|---|---|
| far_squarer | XG YG DA DB NB VDD VSS | nfet_01v8_lvt pair, gates at XG and YG, common source S in an isolated p-well (body at S); tail mirrored from NB, the gate of far_core's 1 uA bias diode; drains DA, DB carry IOUT_A, IOUT_B |
| far_fgavg | G1 G2 M MFB D NB VDD VSS | five-transistor floating-gate equivalent: G1 is T_OUT's gate, G2 is T_O's; node M at (G1+G2)/2, also for copies; T (4 units, gate M) drains D; MFB is the gate of the averager's feedback pair MM1/MM2, joined to M by far_core, so that a bench can break the loop M -> MM1/MM2 -> PD -> MPM -> M there; NB is the tails' bias gate |
| far_sqrt | DIN DF IO DT MOUT MFB GOUT NB VDD VSS | one half's square root: squarer drain DIN into the follower-driven PMOS mirror, whose output sources IOUT into the T_OUT diode (gate GOUT, for copies); T_O diode fed by IO from the DAC; averager; DT is T's drain, MOUT its gate node, for the copies in far_cpass; NB is the bias gate. DF (the follower's gate) and MFB (the averager's MM1/MM2 gates) are joined to DIN and MOUT by far_core: breaks of the follower loop DIN -> MF -> GP -> MPI -> DIN and of the averaging loop for the probes of benches/loops.sp |
| far_cpass | MA GOA MB GOB SXP SYQ XO YO VCN VCP VDD VSS | MA, GOA, MB, GOB are the gates of T and T_OUT of halves A and B; SXP, SYQ are the drains of T_A and T_B, where the sinks sum; NMOS copies of T and T_OUT of each half; P = I_TA + IOUT_B sunk at XO, Q = I_TB + IOUT_A sunk at YO; PMOS diodes of P and Q mirrored: YO sourced P, XO sourced Q; VCN, VCP are the NMOS and PMOS cascode gates from far_core |
| far_core | XG YG XO YO IO_A IO_B IBN VDD VSS | squarer + two sqrt halves + cpass, with its own bias and cascode gates; the drawn block. XG, YG are the squarer's gates; XO takes IXY in and YO gives it out; IO_A, IO_B take the DAC's currents into the T_O diodes; IBN takes the 1 uA that far_bias sources |
| far_dac | D0 D1 D2 D3 D4 D5 DH IB IO_A IO_B VDD VSS | D0 is the LSB; DH adds half a step (off in the search, on after DONE, so the trimmed current lies within half a step of IREF's); IB is the 1.0 uA reference that far_bias sinks from the DAC's own PMOS diode; IO_A, IO_B source IO_nom*(0.6 + code/63) each into diodes near 0.6-0.9 V, IO_nom = IB/2 (the input diode has 126 units) |
| far_bias | IBIAS IB_DAC IBN_CORE IBN_CMP IBN_NULL VDD VSS | IBIAS: 1.0 uA +-14% into an NMOS diode (the DAC's range scales with it: trim.sp in the sign-off run ends at code 57 at ss_1v62_70C with 0.86 uA and at code 4 at ff_1v98_0C with 1.14 uA, schematic); IB_DAC sinks 1.0 uA from far_dac; IBN_CORE and IBN_CMP source bias currents into NMOS diodes of the core and the comparator; IBN_NULL sources 0.1 uA (IBIAS/10) into far_null's reference |
| far_cmp | INA INB CLK CMP_EN ON CMP IBN VDD VSS | NMOS diode inputs (0.85-0.92 V in search + with the pedestals, trim.sp), a 1.0 uA pedestal into each while ON; clocked latch evaluates while CLK is low and CMP_EN high; SR latch holds CMP; IBN takes 1 uA into a stacked diode pair, the tail mirror (NB) and the cascode gate (IBN itself); ON low powers it down; CMP = 1 when the current into INA exceeds the current into INB |
| far_null | N0 N1 N2 N3 N4 N5 XO YO IBN VDD VSS | the offset null: a floating current (31.5 - N) u, u = IBIAS/80 (12.5 nA), into XO and out of YO; N0 is the LSB; binary NMOS units steered between XO and YO above their cascodes, two matched PMOS half-sources of 31.5 u; no switch in the resistor's path |
| far_tg | A B EN ENB VDD VSS | kit-device transmission gate between A and B, on while EN = 1 (ENB = 0) |
| far_trimsw | X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB FWD FWDB REV REVB VDD VSS | steering by state, see section 2; FWD, FWDB enable the straight pair of the reversing switch (XO to X, YO to Y), REV, REVB the crossed pair (XO to Y, YO to X) |
| far_top | X Y IBIAS IREF VTRIM_HI VTRIM_LO CLK EN NEG DONE SAT CODE0 .. CODE5 NULL0 .. NULL5 VDD VSS | the whole IP; the search is an XSPICE d_cosim instance whose model card the deck gives; NEG high gives -R once DONE is high, and is ignored while EN is low or the trim runs; NULL0 .. NULL5 carry far_null's code, the null's searched code rescaled by far_sar for CODE (N' = 31.5 + (N - 31.5) sqrt((38 + CODE)/70), rounded) |

## 2 Trim steering

far_trimsw sets the squarer's gates, the outputs and the comparator's inputs by state, as the table
lists. In every trim state FWD = REV = 0.

| state | squarer gates | outputs | comparator |
|---|---|---|---|
| normal (TRIM = 0, NEG or DONE low) | XG = X, YG = Y | XO = X, YO = Y (FWD = 1) | INA, INB open |
| negative (TRIM = 0, NEG = DONE = EN = 1) | XG = X, YG = Y | XO = Y, YO = X (REV = 1) | INA, INB open |
| null (TRIM = 1, NUL = 1, PH = 0) | XG = YG = VTRIM_HI (v = 0) | YO to INA, XO to VDD (dump) | IREF to a dump diode; INB has its pedestal only |
| search + (TRIM = 1, PH = 0) | XG = VTRIM_HI, YG = VTRIM_LO | YO to INA, XO to VDD (dump) | IREF to INB |
| search - (TRIM = 1, PH = 1) | XG = VTRIM_LO, YG = VTRIM_HI | YO to INA (it sinks there), XO to VDD (dump) | IREF to INA |

In trim the pins X and Y are cut from the core: the bench levels drive only the squarer's gates, which
draw no current, so neither a filter capacitor on a pin nor the source impedance enters the trim.
Both searches read YO, so the output copies' errors enter both searches alike (design review C1). In
search - YO sinks the resistor's current from INA, which also takes IREF; far_cmp adds a matched 1.0 uA
pedestal to each input while ON, in both searches, so that its input diodes always carry current. The
pedestals' mismatch and the comparator's offset move the two searches' thresholds in opposite
directions and cancel in the mean.

The search's sequence and timing are given in the datasheet (doc/datasheet.md, section 3.2).
