# ============================================================================
# bend.py                    model_bend: the bend's sources under mismatch
# ============================================================================
"""The even-order term of far_core's line at the corner's trimmed code, and the difference of the
two terminals' gains G_X/G_Y - 1, each moved by each core device's threshold in turn; each
sensitivity times the kit's sigma for that device's area gives its term, and the terms add as
independent sources. The code and the line come from the netlist signed off; the sensitivities from
the schematic cells at that code, whose devices are found by name. Each device's terms go to
devices.txt in the run's folder (the lever table reads them)."""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import run as bench  # noqa: E402
from meas.fit import MeasureError, read_columns  # noqa: E402
from meas.ngrun import BenchError, env, prepare  # noqa: E402
from model import far_model as fm  # noqa: E402

CORE_CELLS = ["far_squarer", "far_fgavg", "far_sqrt", "far_cpass", "far_core"]
RIG_CELLS = ["far_dac", "far_bias"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]
STEP_V = 0.005                 # threshold step of each device
SWEEP_POINTS = 5               # +-200 mV in 100 mV steps: a cubic fit

# ---- sources: (name, cell, device-name pattern), first match wins ------------
SOURCES = [
    ("avg_mirror",    "far_fgavg",   r"xmp[dm]"),
    ("avg_tail",      "far_fgavg",   r"xmc"),
    ("avg_pair",      "far_fgavg",   r"xm[gm]"),
    ("sqrt_t",        "far_fgavg",   r"xt\d"),
    ("sqrt_to",       "far_sqrt",    r"xto"),
    ("level_shift",   "far_sqrt",    r"xmp[io]"),
    ("follower",      "far_sqrt",    r"xmf"),
    ("cpass_mirror",  "far_cpass",   r"xmp[pyqx]\d"),
    ("cpass_cascode", "far_cpass",   r"xmp[pyqx]c|xc[xypq]"),
    ("cpass_copy",    "far_cpass",   r"x(n|p|q)"),
    ("squarer_pair",  "far_squarer", r"xms"),
    ("squarer_tail",  "far_squarer", r"xmt"),
    ("core_bias",     "far_core",    r"x"),
]


def cell_texts(paths) -> dict[str, str]:
    """Subcircuit bodies by lower-case name, continuation lines joined."""
    out = {}
    for p in paths:
        text = re.sub(r"\n\+", " ", Path(p).read_text())
        for m in re.finditer(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b", text, flags=re.M | re.S | re.I):
            out[m.group(1).lower()] = m.group(0)
    return out


def devices(cells: dict[str, str], top: str = "far_core", path: str = "xdut"):
    """Every MOS under top: (path, cell, instance, model, w, l, mult), walking the hierarchy."""
    out = []
    for ln in cells[top].splitlines()[1:]:
        f = ln.split()
        if not f or not f[0].lower().startswith("x"):
            continue
        sub = [t for t in f[1:] if t.lower() in cells]
        if sub:
            out += devices(cells, sub[0].lower(), f"{path}.{f[0].lower()}")
            continue
        model = [t for t in f if t.startswith("sky130_fd_pr__") and "fet" in t]
        if not model:
            continue
        par = dict(re.findall(r"(\w+)=([\d.eE+-]+)", ln))
        try:
            w, l = float(par["w"]), float(par["l"])
        except KeyError:
            raise BenchError(f"{top}: {f[0]} has no w or l") from None
        mult = float(par.get("mult", par.get("m", 1)))
        out.append((f"{path}.{f[0].lower()}", top, f[0].lower(), model[0], w, l, mult))
    return out


def source_of(cell: str, inst: str) -> str:
    for name, c, pat in SOURCES:
        if c == cell and re.match(pat, inst):
            return name
    raise BenchError(f"{cell} {inst}: no source group")


def kit_sigma(header: str) -> dict[str, float]:
    """The kit's threshold mismatch A_VT (V um) by device, from the files the header includes."""
    out: dict[str, float] = {}
    for inc in re.findall(r"^\s*\.include\s+(\S+)", Path(header).read_text(), flags=re.M):
        p = Path(inc.strip("\"'"))
        if not p.is_file():
            continue
        for m in re.finditer(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([\d.eE+-]+)", p.read_text()):
            out[m.group(1)] = float(m.group(2))
    if not out:
        raise BenchError(f"{header}: no threshold mismatch coefficients in its includes")
    return out


def even_term(v, i) -> float:
    """The even-order term at the span's ends as a share of full scale: c2 v_max^2 / max|I|."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    c = np.polyfit(v, i, 3)
    return float(c[1] * np.max(np.abs(v)) ** 2 / np.max(np.abs(i)))


def gain_ratio(v, i_x, i_y) -> float:
    """G_X/G_Y - 1: the slopes of the current into X and out of Y over the sweep."""
    v = np.asarray(v, dtype=float)
    g_x = np.polyfit(v, np.asarray(i_x, dtype=float), 1)[0]
    g_y = np.polyfit(v, -np.asarray(i_y, dtype=float), 1)[0]
    if not (g_x > 0 and g_y > 0):
        raise MeasureError(f"gain ratio: a terminal's current does not rise with v ({g_x:.3g}, {g_y:.3g} A/V)")
    return float(g_x / g_y - 1.0)


def budget(terms: dict[str, list[float]]) -> list[tuple[str, float]]:
    """Each source's one-sigma even-order term, root-sum-square over its devices, largest first."""
    rows = [(k, math.sqrt(sum(t * t for t in v))) for k, v in terms.items()]
    return sorted(rows, key=lambda r: -r[1])


def write(run_dir: Path, name: str, title: str, includes: list[str], ctl: list[str]) -> Path:
    deck = [f"* {title}"] + [f".include {p}" for p in includes]
    deck += [".control", "set num_threads=1"] + ctl + [".endc", ".end", ""]
    path = run_dir / name
    path.write_text("\n".join(deck))
    return path


def main() -> int:
    t0 = time.time()
    corner = env("SIGNOFF_CORNER")
    header = env("SIGNOFF_HEADER")
    rig = str(ROOT / "benches/inc/core_rig.cir")
    step = f"{0.4 / (SWEEP_POINTS - 1):g}"
    sweep_lines = [f"dc vsw -0.2 0.2 {step}", "let vd = v(x) - v(y)", "let ix = i(vax)",
                   "let iy = i(vay)"]

    # 1. the circuit as signed off: its trimmed code and its line
    run_dir, _, includes = prepare(RIG_CELLS, KIT_CELLS, ROOT / "cells")
    d = write(run_dir, "line.sp", f"model_bend {corner}: core rig", includes + [rig],
              [f"source {ROOT / 'benches/inc/find_code.ctl'}", 'echo "bend_code = $&code"',
               "destroy all"] + sweep_lines + ["wrdata line.txt vd ix iy"])
    code = bench.figure(bench.ngspice(run_dir, d), "bend_code")
    if code != int(code) or not 0 <= code <= fm.CODE_MAX:
        raise MeasureError(f"bend_code: {code}")
    code = int(code)

    # 2. the schematic cells at that code, each device's threshold moved by STEP_V in turn
    paths = [ROOT / "cells" / f"{c}.spice" for c in CORE_CELLS + RIG_CELLS]
    devs = devices(cell_texts(paths))
    sig = kit_sigma(header)
    ctl = ["option klu noopiter", "let vs = 0", "let vb = 0", "op", "let vs[0] = v(vdd)", "destroy all"]
    ctl += [f"let vb[0] = {code >> k & 1}*vs\nalter vp{k} dc = $&vb" for k in range(6)]
    # each device's gate capacitance at v = 0, for the lever table's cost of its area
    ctl += ["op"]
    for k, (p, _, _, model, *_r) in enumerate(devs):
        ctl += [f"let cg = @m.{p}.m{model}[cgg]", f'echo "cgg {k} $&cg"']
    ctl += ["destroy all"]
    ctl += sweep_lines + ["wrdata base.txt vd ix iy", "destroy all"]
    for k, (p, _, _, model, *_r) in enumerate(devs):
        inst = f"@m.{p}.m{model}[delvto]"
        ctl += [f"let dv0 = {inst}", f"let dv1 = dv0 + {STEP_V}", f"alter {inst} = dv1"]
        ctl += sweep_lines + [f"wrdata s{k}.txt vd ix iy", f"alter {inst} = dv0", "destroy all"]
    d = write(run_dir, "bend.sp", f"model_bend {corner}: core rig, schematic cells, code {code}",
              [header] + [str(p) for p in paths] + ["kit_cells.spice", rig], ctl)
    out = bench.ngspice(run_dir, d)
    cgg = {int(m.group(1)): float(m.group(2))
           for m in re.finditer(r"^cgg (\d+) (\S+)\s*$", out, flags=re.M)}
    if sorted(cgg) != list(range(len(devs))) or not all(c > 0 for c in cgg.values()):
        raise MeasureError(f"gate capacitances: {len(cgg)} of {len(devs)} devices read, or one not positive")

    def sweep(name):
        v, i_x, i_y = read_columns(run_dir / name, 3)
        if len(v) != SWEEP_POINTS:
            raise MeasureError(f"{name}: {len(v)} points, expected {SWEEP_POINTS}")
        return v, i_x, i_y

    v, i_x, _ = sweep("line.txt")
    e_line = even_term(v, i_x)
    v, i_x, i_y = sweep("base.txt")
    e0, r0 = even_term(v, i_x), gain_ratio(v, i_x, i_y)
    terms: dict[str, list[float]] = {name: [] for name, _, _ in SOURCES}
    xy_terms: dict[str, list[float]] = {name: [] for name, _, _ in SOURCES}
    table = ["# device group model w l mult sigma_vt_mv bend_pct xy_pct cgg_ff"]
    for k, (p, cell, inst, model, w, l, mult) in enumerate(devs):
        a_vt = sig.get(model)
        if a_vt is None:
            raise BenchError(f"{p}: no mismatch coefficient for {model}")
        sigma = a_vt / math.sqrt(w * l * mult)
        v, i_x, i_y = sweep(f"s{k}.txt")
        bend = (even_term(v, i_x) - e0) / STEP_V * sigma
        xy = (gain_ratio(v, i_x, i_y) - r0) / STEP_V * sigma
        group = source_of(cell, inst)
        terms[group].append(bend)
        xy_terms[group].append(xy)
        table.append(f"{p} {group} {model} {w:g} {l:g} {mult:g} {1e3 * sigma:.6g} "
                     f"{100 * bend:.6g} {100 * xy:.6g} {1e15 * cgg[k]:.6g}")
    (run_dir / "devices.txt").write_text("\n".join(table) + "\n")
    rows = budget({k: v for k, v in terms.items() if v})
    total = math.sqrt(sum(r * r for _, r in rows))
    xy_rows = budget({k: v for k, v in xy_terms.items() if v})
    xy_total = math.sqrt(sum(r * r for _, r in xy_rows))
    print(f"bend_code = {code}")
    print(f"bend_devices = {len(devs)}")
    print(f"bend_line_pct = {100 * e_line:.6g}")
    print(f"bend_schematic_pct = {100 * e0:.6g}")
    print(f"bend_base_diff_pct = {100 * abs(e0 - e_line):.6g}")
    print(f"bend_rss_pct = {100 * total:.6g}")
    # a parabola's largest deviation from its best-fit line is 2/3 of its value at the span's ends
    print(f"bend_nonlin_pct = {100 * total * 2 / 3:.6g}")
    for name, r in rows:
        print(f"bend_{name}_pct = {100 * r:.6g}")
    print(f"xy_gain_pct = {100 * r0:.6g}")
    print(f"xy_rss_pct = {100 * xy_total:.6g}")
    for name, r in xy_rows:
        print(f"xy_{name}_pct = {100 * r:.6g}")
    print(f"model_bend: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fm.ModelError, ValueError, OSError, KeyError) as e:
        print(f"model_bend: {e}", file=sys.stderr)
        sys.exit(1)
