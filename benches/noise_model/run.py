# ============================================================================
# run.py                     noise_model: the model's noise against .noise
# ============================================================================
"""Four ngspice runs at one corner, then model/far_noise.py.

  ref.sp    the core rig with the sign-off's netlist (far_core's extraction): the code for 200 kOhm
            (find_code.ctl) and .noise of the current in X's path as benches/noise.sp takes it;
  rig.sp    the core rig on the schematic cells at that code: each device group's operating point;
  units.sp  each device group's own drain current noise: one unit at its operating point (VGS, VDS,
            VBS), a .noise of its drain current at 1 kHz and 100 kHz;
  dac.sp    far_bias and far_dac at the code, each output into a source at its operating voltage:
            the noise of IO_A, IO_B and IO_A - IO_B.
"""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from meas.fit import MeasureError  # noqa: E402
from meas.ngrun import BAD, BenchError, env, kit_cells, ngspice, prepare  # noqa: E402
from model import far_noise as fn  # noqa: E402

# ---- the schematic and its device groups ---------------------------------------
CELLS = ["far_squarer", "far_fgavg", "far_sqrt", "far_cpass", "far_core", "far_dac", "far_bias"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]
TOP = ("xdut", "far_core")
FREQS = (1e3, 1e5)

# group: instance paths below the rig (a stack is drain end first, all in series)
GROUPS = {
    "SA": ["xsq.xmsa1+xsq.xmsa2"], "SB": ["xsq.xmsb1+xsq.xmsb2"],
    "ST": ["xsq.xmta", "xsq.xmtb"],
    "NXB": ["xcp.xnxb"], "QA": ["xcp.xqa"],
    "QB": [f"xcp.xqb{k}" for k in range(1, 5)],
    "MPQ": [f"xcp.xmpq{k}" for k in range(1, 5)],
    "MPX": [f"xcp.xmpx{k}" for k in range(1, 5)],
}
for h, half in (("A", "xsa"), ("B", "xsb")):
    GROUPS.update({
        "PI" + h: [f"{half}.xmpia", f"{half}.xmpib"],
        "PO" + h: [f"{half}.xmpoa", f"{half}.xmpob"],
        "TOUT" + h: [f"{half}.xtout"],
        "TO" + h: [f"{half}.xto"],
        "G1" + h: [f"{half}.xavg.xmg1a", f"{half}.xavg.xmg1b"],
        "G2" + h: [f"{half}.xavg.xmg2a", f"{half}.xavg.xmg2b"],
        "M1" + h: [f"{half}.xavg.xmm1a", f"{half}.xavg.xmm1b"],
        "M2" + h: [f"{half}.xavg.xmm2a", f"{half}.xavg.xmm2b"],
        "C1" + h: [f"{half}.xavg.xmc1a", f"{half}.xavg.xmc1b"],
        "C2" + h: [f"{half}.xavg.xmc2a", f"{half}.xavg.xmc2b"],
        "PD" + h: [f"{half}.xavg.xmpda", f"{half}.xavg.xmpdb"],
        "PM" + h: [f"{half}.xavg.xmpma", f"{half}.xavg.xmpmb"],
    })
GROUPS["TA"] = [f"xsa.xavg.xt{k}" for k in range(1, 5)]

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---- netlist reading -----------------------------------------------------------
def subckt_bodies(text: str) -> dict[str, list[list[str]]]:
    """{subckt name: its instance lines as tokens}, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined, flags=re.M | re.S | re.I):
        lines = [ln.split("$")[0].split() for ln in m.group(2).splitlines()]
        out[m.group(1).lower()] = [t for t in lines if t and t[0][0].lower() == "x"]
    return out


def resolve(bodies, path: str):
    """(kit model, its parameter tokens) of the device at PATH below far_core."""
    cell = TOP[1]
    names = path.split(".")
    for n, name in enumerate(names):
        hits = [t for t in bodies.get(cell, []) if t[0].lower() == name]
        if len(hits) != 1:
            raise BenchError(f"{path}: {name} found {len(hits)} times in {cell}")
        toks = hits[0]
        model = next((t for t in toks[1:] if "=" not in t and
                      (t.lower() in bodies or t.lower().startswith("sky130_fd_pr__"))), None)
        if model is None:
            raise BenchError(f"{path}: no subcircuit on {name}")
        if n < len(names) - 1:
            cell = model.lower()
            continue
        if not model.lower().startswith("sky130_fd_pr__") or "fet" not in model:
            raise BenchError(f"{path}: {model} is not a kit transistor")
        return model.lower(), [t for t in toks if "=" in t]
    raise BenchError(f"{path}: empty path")


def device_vector(path: str, model: str) -> str:
    """ngspice's name of a kit transistor at PATH in the rig."""
    return f"@m.{TOP[0]}.{path}.m{model}"


# ---- figures and rows ----------------------------------------------------------
def rows(text: str, tag: str, width: int) -> dict[str, list[float]]:
    """Rows "TAG NAME = v1 .. vN" of a run; a row twice, garbled or short fails."""
    out: dict[str, list[float]] = {}
    for ln in text.splitlines():
        if not re.match(rf"^\s*{tag}\s+\S+\s*=", ln):
            continue
        m = re.match(rf"^\s*{tag}\s+(\S+)\s*=\s*((?:{NUM}\s*)+)$", ln)
        if not m:
            raise MeasureError(f"{tag}: garbled row {ln.strip()!r}")
        vals = [float(v) for v in m.group(2).split()]
        if len(vals) != width or not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{tag} {m.group(1)}: {len(vals)} values, {width} expected")
        if m.group(1) in out:
            raise MeasureError(f"{tag} {m.group(1)}: twice")
        out[m.group(1)] = vals
    return out


def figure(text: str, name: str) -> float:
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise MeasureError(f"{name}: found {len(hits)} times, expected once")
    v = float(hits[0])
    if not math.isfinite(v) or v <= 0:
        raise MeasureError(f"{name}: {hits[0]}")
    return v


def code_figure(text: str) -> int:
    """The one line "code = N", N an integer from 0 to 63."""
    hits = re.findall(r"^\s*code\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise MeasureError(f"code: found {len(hits)} times, expected once")
    v = float(hits[0])
    if v != int(v) or not 0 <= v <= 63:
        raise MeasureError(f"code: {hits[0]}")
    return int(v)


# ---- decks ---------------------------------------------------------------------
def ref_deck(includes) -> str:
    """The sign-off's netlist in the core rig: the code for 200 kOhm and .noise as noise.sp takes it."""
    lines = ["* noise_model: the core rig as signed off, its code and .noise"]
    lines += [f".include {p}" for p in includes]
    lines += [f".include {ROOT}/benches/inc/core_rig.cir", ".options sparse", "Hn nout 0 Vax 1",
              ".control", "set num_threads=1", "let in1k = -1", "let in100k = -1", "let kf = 0",
              f"source {ROOT}/benches/inc/find_code.ctl", 'echo "code = $&code"',
              "alter vsw ac = 1", "noise v(nout) vsw dec 20 10 1meg 1", "setplot previous",
              f"source {ROOT}/benches/inc/noise_at.ctl",
              "if in1k <= 0 or in100k <= 0", '  echo "error: a noise figure was not measured"',
              "  quit 1", "end", 'echo "ref_in_1k = $&in1k"', 'echo "ref_in_100k = $&in100k"',
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rig_deck(includes, paths, code: int) -> str:
    """The schematic cells in the core rig at CODE: each group's operating point."""
    lines = ["* noise_model: the core rig on the schematic cells, operating point at the code"]
    lines += [f".include {p}" for p in includes]
    lines += [f".include {ROOT}/benches/inc/core_rig.cir", ".control", "set num_threads=1",
              "let vs = 0", "let vb = 0", "op", "let vs[0] = v(vdd)"]
    lines += [f"let vb[0] = {code >> k & 1}*vs\nalter vp{k} dc = $&vb" for k in range(6)]
    lines += ["op"]
    for k, (path, model) in enumerate(paths):
        for part, dev in enumerate(path.split("+")):
            vec = device_vector(dev, model)
            lines.append(f'echo "op {k}.{part} = $&{vec}[gm] $&{vec}[vgs] $&{vec}[vds] $&{vec}[vbs]"')
    lines += ['echo "node ioa = $&v(ioa)"', 'echo "node iob = $&v(iob)"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(includes, units) -> str:
    """units: [(name, [(model, params, vgs, vds, vbs)] drain end first)]; one .noise a unit."""
    lines = ["* noise_model: each group's unit at its operating point, drain current noise"]
    lines += [f".include {p}" for p in includes]
    ctl = [".control", "set num_threads=1"]
    for k, (name, stack) in enumerate(units):
        model, params, vgs, vds, vbs = stack[-1]        # the source end sets VGS and VBS
        vd = sum(s[3] for s in stack)
        if "pfet" in model:                             # ngspice gives a pfet's biases as magnitudes
            vgs, vbs, vd = -vgs, -vbs, -vd
        lines += [f"Vg{k} g{k} 0 {vgs:.9g} ac 1", f"Vb{k} b{k} 0 {vbs:.9g}",
                  f"Vd{k} dd{k} d{k}_0 0", f"Vs{k} dd{k} 0 {vd:.9g}", f"Hn{k} n{k} 0 Vd{k} 1"]
        for j, (m, p, *_rest) in enumerate(stack):
            lo = f"d{k}_{j + 1}" if j < len(stack) - 1 else "0"
            lines.append(f"XU{k}_{j} d{k}_{j} g{k} {lo} b{k} {m} {' '.join(p)}")
        ctl += [f"noise v(n{k}) vg{k} dec 1 1k 100k", "setplot previous",
                "let s1 = onoise_spectrum[0]", "let s2 = onoise_spectrum[2]",
                f'echo "unit {name} = $&s1 $&s2"',
                "setplot previous", "destroy all"]
    ctl += ["quit 0", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def dac_deck(includes, code: int, vdd: float, v_ioa: float, v_iob: float) -> str:
    bits = "\n".join(f"Vp{k} p{k} 0 {vdd if (code >> k) & 1 else 0:g}\nRp{k} p{k} a{k} 2k\n"
                     f"Xb{k} a{k} 0 0 vddl vddl d{k} sky130_fd_sc_hd__buf_1" for k in range(6))
    return f"""* noise_model: far_dac at the code, its outputs' current noise
{chr(10).join(f'.include {p}' for p in includes)}
Vdd  vdd  0 {vdd:g}
Vddl vddl 0 {vdd:g}
Ibias vddl nib dc 1u
Rib   nib  ibias 10k
Xbias ibias ibdac ibc ibm ibnl vdd 0 far_bias
Xlnl ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac d0 d1 d2 d3 d4 d5 dh ibdac ioa iob vdd 0 far_dac
Vsa ioa la 0
Vsb iob lb 0
Vla la 0 {v_ioa:.9g} ac 1
Vlb lb 0 {v_iob:.9g}
Ha na 0 Vsa 1
Hb nb 0 Vsb 1
Ed nd 0 na nb 1
{bits}
Vph ph 0 {vdd:g}
Rph ph ah 2k
Xbh ah 0 0 vddl vddl dh sky130_fd_sc_hd__buf_1
.control
set num_threads=1
noise v(na) vla dec 1 1k 100k
setplot previous
let s1 = onoise_spectrum[0]
let s2 = onoise_spectrum[2]
echo "dac DACA = $&s1 $&s2"
noise v(nb) vla dec 1 1k 100k
setplot previous
let s1 = onoise_spectrum[0]
let s2 = onoise_spectrum[2]
echo "dac DACB = $&s1 $&s2"
noise v(nd) vla dec 1 1k 100k
setplot previous
let s1 = onoise_spectrum[0]
let s2 = onoise_spectrum[2]
echo "dac DACD = $&s1 $&s2"
quit 0
.endc
.end
"""


# ---- the bench -----------------------------------------------------------------
def main() -> int:
    t0 = time.time()
    run_dir, vdd, net_includes = prepare(["far_bias", "far_dac"], KIT_CELLS, ROOT / "cells")
    includes = [env("SIGNOFF_HEADER")] + [str(ROOT / "cells" / f"{c}.spice") for c in CELLS]
    (run_dir / "kit_sc.spice").write_text(kit_cells(KIT_CELLS))
    includes += ["kit_sc.spice"]
    bodies = {}
    for c in CELLS:
        bodies.update(subckt_bodies((ROOT / "cells" / f"{c}.spice").read_text()))

    # groups: the first unit's path for the op, the count of units, the stack's devices
    plan = []
    for name, units in GROUPS.items():
        first = units[0].split("+")
        stack = [resolve(bodies, p) for p in first]
        for u in units[1:]:
            if [resolve(bodies, p) for p in u.split("+")] != stack:
                raise BenchError(f"{name}: units of unequal size")
        plan.append((name, units[0], stack, len(units)))

    # 1. the netlist as signed off: code and reference
    (run_dir / "ref.sp").write_text(ref_deck(net_includes))
    out = ngspice(run_dir, run_dir / "ref.sp", BAD)
    code = code_figure(out)
    ref = {f: figure(out, n) * 1e-12 for f, n in zip(FREQS, ("ref_in_1k", "ref_in_100k"))}

    # 2. the schematic cells at that code: each group's operating point
    paths = [(first, stack[0][0]) for _, first, stack, _ in plan]
    (run_dir / "rig.sp").write_text(rig_deck(includes, paths, code))
    out = ngspice(run_dir, run_dir / "rig.sp", BAD)
    ops = rows(out, "op", 4)
    node = rows(out, "node", 1)

    # 3. each group's unit
    units, gms = [], {}
    for k, (name, first, stack, count) in enumerate(plan):
        biases = [ops.get(f"{k}.{j}") for j in range(len(stack))]
        if any(b is None for b in biases):
            raise MeasureError(f"{name}: no operating point")
        gms[name] = count * biases[0][0]
        units.append((name, [(m, p, b[1], b[2], b[3]) for (m, p), b in zip(stack, biases)]))
    (run_dir / "units.sp").write_text(unit_deck(includes, units))
    unit = rows(ngspice(run_dir, run_dir / "units.sp", BAD), "unit", 2)

    # 4. the DAC's outputs
    (run_dir / "dac.sp").write_text(dac_deck(includes, code, vdd, node["ioa"][0], node["iob"][0]))
    dac = rows(ngspice(run_dir, run_dir / "dac.sp", BAD), "dac", 2)

    # the model at 1 kHz and 100 kHz
    fig = {"code": code}
    for n, f in enumerate(FREQS):
        groups = {}
        for name, _, _, count in plan:
            if name not in unit:
                raise MeasureError(f"{name}: no unit noise")
            groups[name] = fn.Group(gm=gms[name], psd=count * unit[name][n] ** 2)
        share = fn.shares(groups, {k: dac[k][n] ** 2 for k in fn.DAC_TERMS if k in dac})
        tag = "1k" if f == 1e3 else "100k"
        model = fn.total(share)
        fig[f"model_in_{tag}_pa"] = model * 1e12
        fig[f"ref_in_{tag}_pa"] = ref[f] * 1e12
        fig[f"noise_err_{tag}_pct"] = 100.0 * (model / ref[f] - 1.0)
        tot = sum(share.values())
        top = sorted(share.items(), key=lambda kv: -kv[1])[:6]
        print(f"# model at {tag}Hz, largest shares: " +
              ", ".join(f"{k} {100 * v / tot:.1f}%" for k, v in top))
    fig["noise_err_pct"] = max(abs(fig["noise_err_1k_pct"]), abs(fig["noise_err_100k_pct"]))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"noise_model: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fn.NoiseModelError, ValueError, OSError) as e:
        print(f"noise_model: {e}", file=sys.stderr)
        sys.exit(1)
