# far: block ports and conventions

The plan's blocks (../shared/architecture.md sections 2 and 3 in the design folder) as subcircuits, one a file
in `cells/`. Supplies come last on every subcircuit, as `VDD VSS`. Logic levels are CMOS (0 / VDD) and
come from kit `sky130_fd_sc_hd` cells. Currents are positive into the named pin unless said.

| cell | ports (in order) | notes |
|---|---|---|
| far_squarer | XG YG DA DB NB VDD VSS | nfet_01v8_lvt pair, gates at XG and YG, common source S in an isolated p-well (body at S); tail mirrored from the bias current sourced into IBN; drains DA, DB carry IOUT_A, IOUT_B |
| far_fgavg | G1 G2 M MFB D NB VDD VSS | five-transistor floating-gate equivalent: node M at (G1+G2)/2, T (4 units, gate M) drains D; MFB is the gate of the averager's feedback pair, joined to M by far_core (a break for the loop probe) |
| far_sqrt | DIN DF IO DT MOUT MFB GOUT NB VDD VSS | one half's square root: squarer drain DIN into the follower-driven PMOS mirror, T_OUT diode (gate GOUT), T_O diode fed by IO from the DAC, averager; DT is T's drain, MOUT its gate node, for the copies in far_cpass; DF (the follower's gate) and MFB are joined to DIN and MOUT by far_core, breaks for the loop probes of benches/loops.sp |
| far_cpass | MA GOA MB GOB SXP SYQ XO YO VCN VCP VDD VSS | NMOS copies of T and T_OUT of each half; P = I_TA + IOUT_B sunk at XO, Q = I_TB + IOUT_A sunk at YO; PMOS diodes of P and Q mirrored: YO sourced P, XO sourced Q |
| far_core | XG YG XO YO IO_A IO_B IBN VDD VSS | squarer + two sqrt halves + cpass; the drawn block |
| far_dac | D0 D1 D2 D3 D4 D5 DH IB IO_A IO_B VDD VSS | D0 is the LSB; DH adds half a step (off in the search, on after DONE, so the trimmed current lies within half a step of IREF's); IB is the 1.0 uA reference that far_bias sinks from the DAC's own PMOS diode; IO_A, IO_B source IO_nom*(0.6 + code/63) each into diodes near 0.6-0.9 V |
| far_bias | IBIAS IB_DAC IBN_CORE IBN_CMP IBN_NULL VDD VSS | IBIAS: 1.0 uA +-14% into an NMOS diode (the DAC's range scales with it: trim.sp in the sign-off run ends at code 57 at ss_1v62_70C with 0.86 uA and at code 4 at ff_1v98_0C with 1.14 uA, schematic); IB_DAC sinks 1.0 uA from far_dac; IBN_CORE and IBN_CMP source bias currents into NMOS diodes of the core and the comparator; IBN_NULL sources 0.1 uA (IBIAS/10) into far_null's reference |
| far_cmp | INA INB CLK CMP_EN ON CMP IBN VDD VSS | NMOS diode inputs (0.85-0.92 V in search + with the pedestals, trim.sp), a 1.0 uA pedestal into each while ON; clocked latch evaluates while CLK is low and CMP_EN high; SR latch holds CMP; ON low powers it down; CMP = 1 when the current into INA exceeds the current into INB |
| far_null | N0 N1 N2 N3 N4 N5 XO YO IBN VDD VSS | the offset null: a floating current (31.5 - N) u, u = IBIAS/80 (12.5 nA), into XO and out of YO; N0 is the LSB; binary NMOS units steered between XO and YO above their cascodes, two matched PMOS half-sources of 31.5 u; no switch in the resistor's path |
| far_tg | A B EN ENB VDD VSS | kit-device transmission gate |
| far_trimsw | X Y XG YG XO YO VTRIM_HI VTRIM_LO INA INB IREF TRIM TRIMB PH PHB NUL NULB VDD VSS | see below |
| far_top | X Y IBIAS IREF VTRIM_HI VTRIM_LO CLK EN DONE SAT CODE0 .. CODE5 NULL0 .. NULL5 VDD VSS | the whole IP; the search is an XSPICE d_cosim instance whose model card the deck gives |

## Trim steering (far_trimsw)

| state | squarer gates | outputs | comparator |
|---|---|---|---|
| normal (TRIM = 0) | XG = X, YG = Y | XO = X, YO = Y | INA, INB open |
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

## The search's sequence (1 MHz CLK)

EN low: every flop reset asynchronously (CODE = NULL = 100000, DONE = SAT = 0, NULLING = 1, gated by EN).
EN is released through two flops on the ungated CLK. Then 8 cycles of wait with TRIM = 1, NULLING = 1,
PH = 0. Each of the three searches that follow takes one cycle a bit, MSB first: the trial code is set at
a rising CLK edge, CMP_EN is high through the search, so the comparator's latch evaluates at the falling
edge 0.5 us later, and the decision is read at the next rising edge, where the next trial is set.

| step | cycles | state | decision |
|---|---|---|---|
| sync | 2 | EN released | |
| wait | 8 | NULLING = 1, CODE = NULL = 100000 | |
| null search | 6 | v = 0 at the gates, YO against the pedestal | CMP = 1 keeps the null bit (a higher NULL sinks more at YO) |
| swap | 2 | NULLING = 0, NULL held | |
| search + | 6 | PH = 0 | CMP = 1 clears the code bit (R low, too much IO) |
| swap | 2 | PH = 1, CODE = 100000 | |
| search - | 6 | PH = 1, levels swapped | CMP = 1 keeps the code bit |
| done | | CODE = (c+ + c- + 1) >> 1, DONE = 1, TRIM = 0 | |

DONE rises at the 32nd rising edge after EN (31 to 32 us after EN). SAT is 1 when the null, either
search or the mean ends at 0 or 63. Only the search flops are clock-gated after DONE; NULL and CODE hold
until EN falls.
