# ============================================================================
# gen_far_dac.py             writes the far_dac cell
# ============================================================================
"""Writes cells/far_dac.spice from the project's root (make dac-cell). Every unit source is a
separate instance, so each draws its own mismatch; a device of m units carries mult = m, so it draws
the mismatch of m units' area. The committed cell must equal this output."""

CELL = "cells/far_dac.spice"
BITS = [0, 1, 2, 3, 4, 5, "H"]
FIXED_UNITS = 38

UNIT = "w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SWITCH = "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
LOGIC = "w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def rule(title):
    """A ruled section title of the cell."""
    return f"\n* ---- {title} " + "-" * max(4, 72 - len(title))


HEAD = f"""* ============================================================================
* far_dac.spice              6-bit cascoded PMOS current DAC, two outputs
* ============================================================================
* Written by tools/gen_far_dac.py: edit the script, not this file.
.subckt far_dac D0 D1 D2 D3 D4 D5 DH IB IO_A IO_B VDD VSS
{rule("input diode")}
* 126 units in one device (mult: 126 units' area against mismatch), so a unit carries IB/126 and
* the nominal IO is IB/2; its gate is the unfiltered IB, so the diode loop holds no RC
XMD   AD  IB  VDD VDD {PFET} w=1 l=4 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascoded like the units, so its VSD equals theirs
XMDC  IB  VCF AD  VDD {PFET} w=1 l=1 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
{rule("cascode bias: units' VSD = VSG(MPC) - VSG(cascode), ~0.25 V")}
* 63-unit copy of the diode, 0.5 uA
XMPB  NB  IB  VDD VDD {PFET} w=1 l=4 m=63 mult=63 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS diode and its 1:1 copy, 0.5 uA into MPC
XMNB  NB  NB  VSS VSS {NFET} w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 VCD NB  VSS VSS {NFET} w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 0.84/4, ~160x the cascodes' current a square: VSG ~0.25 V above theirs
XMPC  VCD VCD VDD VDD {PFET} w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
{rule("gate filters")}
* Both rails are filtered so that the reference's and far_bias's noise stays off the unit gates.
* long NMOS in triode, no DC current: ~80 kOhm, tau ~0.4 us with the MIM and ~5 pF of unit gates
XRG   IB  VDD VGF VSS {NFET} w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MIM 20x20 um, ~0.8 pF, to the PMOS sources' rail
XCG   VGF VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* the same for the cascode rail (~2.3 pF of cascode gates); MIM 10x10 um, ~0.2 pF
XRC   VCD VDD VCF VSS {NFET} w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCC   VCF VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
{rule("switch drivers: GOk low when Dk = 1, GDk its complement")}
* Each switched group steers below its cascode, whose gate stays at VCF: a code change moves neither
* the units' drains nor a rail, only the cascode's drain N. The switch gates swing between VDD and
* VSS, so no bias rail carries a driver's charge.
* switches (XSO, XSD) W/L 1/0.15: the on one holds N at 0.55-0.95 V (its VSG, or V(IO) when that
* is higher), which leaves the cascode >= 0.4 V of VSD"""

lines = [HEAD]
add = lines.append
for k in BITS:
    add(f"XGOP{k} GO{k} D{k}  VDD VDD {PFET} {LOGIC}")
    add(f"XGON{k} GO{k} D{k}  VSS VSS {NFET} {LOGIC}")
    add(f"XGDP{k} GD{k} GO{k} VDD VDD {PFET} {LOGIC}")
    add(f"XGDN{k} GD{k} GO{k} VSS VSS {NFET} {LOGIC}")

for o in "AB":
    add(rule(f"output {o}"))
    add(f"* fixed part: {FIXED_UNITS} units (0.603 of IB/2); unit W/L 1/4 at IB/126, weak inversion")
    add("* cascodes W/L 1/1 a unit: one density, so every unit sees the same VSD")
    for i in range(FIXED_UNITS):
        add(f"XUF{o}{i:02d} SF{o} VGF VDD VDD {PFET} {UNIT}")
    add(f"XCF{o}  IO_{o} VCF SF{o} VDD {PFET} w=1 l=1 m={FIXED_UNITS} mult={FIXED_UNITS} ad=0.29 as=0.29 pd=2.58 ps=2.58")
    for k in BITS:
        if k == "H":
            units = 1
            add("\n* half step: two units in series, about half a unit's current")
            add(f"XUH{o}1 H{o}M VGF VDD VDD {PFET} {UNIT}")
            add(f"XUH{o}2 S{o}H VGF H{o}M VDD {PFET} {UNIT}")
        else:
            units = 2**k
            add(f"\n* bit {k}: {units} unit{'s' if units > 1 else ''}")
            for i in range(units):
                add(f"XU{o}{k}_{i:02d} S{o}{k} VGF VDD VDD {PFET} {UNIT}")
        copies = f" m={units} mult={units}" if units > 1 else ""
        add(f"XC{o}{k}  N{o}{k} VCF S{o}{k} VDD {PFET} w=1 l=1{copies} ad=0.29 as=0.29 pd=2.58 ps=2.58")
        add(f"XSO{o}{k} IO_{o} GO{k} N{o}{k} VDD {PFET} {SWITCH}")
        add(f"XSD{o}{k} VSS  GD{k} N{o}{k} VDD {PFET} {SWITCH}")

add(rule("wire load estimates, until drawn"))
add("""Cw_vgf VGF  VDD 20f  $ gate rail across the array
Cw_vcf VCF  VDD 10f
Cw_ib  IB   VSS 5f
Cw_ioa IO_A VSS 10f
Cw_iob IO_B VSS 10f
.ends far_dac""")

with open(CELL, "w") as cell:
    cell.write("\n".join(lines) + "\n")
