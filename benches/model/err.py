# ============================================================================
# err.py                     model_err: block parameters and the model's errors
# ============================================================================
"""Each block on its own bench under one header (a corner, or one mismatch sample of it); the
parameters go to blocks.txt in the run's folder, the figures to stdout."""
from __future__ import annotations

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
from meas.ngrun import BenchError, env, prepare, subckts  # noqa: E402
from meas.search import null_search  # noqa: E402
from model import far_model as fm  # noqa: E402

# ---- blocks and settings -----------------------------------------------------
BLOCKS = ["far_squarer", "far_bias", "far_dac", "far_null", "far_cmp"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__nor2_1"]
PASS_POINTS = list(range(0, bench.NPTS, 4))     # 11 of the squarer's 41 points
OFFSET_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
NUM = bench.NUM


# ---- rows of the decks -------------------------------------------------------

def tagged_rows(text: str, tag: str, width: int) -> dict[int, tuple[float, ...]]:
    """Lines "TAG K = v1 .. vn" (or "TAG K v1 .. vn"), K an integer, each once, n = width."""
    rows: dict[int, tuple[float, ...]] = {}
    for ln in text.splitlines():
        if not re.match(rf"^\s*{tag}\s+-?\d+\b", ln):
            continue
        m = re.match(rf"^\s*{tag}\s+(-?\d+)\s*=?\s*((?:{NUM}\s*){{{width}}})$", ln.rstrip())
        if not m:
            raise MeasureError(f"{tag}: garbled row {ln.strip()!r}")
        k = int(m.group(1))
        if k in rows:
            raise MeasureError(f"{tag}: row {k} twice")
        rows[k] = tuple(float(x) for x in m.group(2).split())
    return rows


def need_rows(rows: dict, keys, tag: str) -> None:
    missing = [k for k in keys if k not in rows]
    if missing:
        raise MeasureError(f"{tag}: rows {missing} missing")


# ---- parameters to and from blocks.txt ---------------------------------------

def block_params(b: fm.Blocks) -> dict[str, float]:
    """Every parameter of a draw by name (SI units)."""
    p: dict[str, float] = {}
    for k, x in enumerate(b.sq.d):
        p[f"sq_d{k}"] = x
    for k, x in enumerate(b.sq.s):
        p[f"sq_s{k}"] = x
    for s, side in enumerate("ab"):
        p[f"dac_fixed_{side}"] = b.dac.fixed[s]
        p[f"dac_half_{side}"] = b.dac.half[s]
        for k in range(fm.BITS):
            p[f"dac_w{k}_{side}"] = b.dac.weights[k][s]
    for j in range(3):
        p[f"pc_io{j}"] = b.cp.io[j]
        for k in range(4):
            p[f"pc_x{j}_c{k}"] = b.cp.x[j][k]
            p[f"pc_y{j}_c{k}"] = b.cp.y[j][k]
    for s, side in enumerate("xy"):
        p[f"null_base_{side}"] = b.null.base[s]
        for k in range(fm.BITS):
            p[f"null_w{k}_{side}"] = b.null.weights[k][s]
    p["th_plus"] = b.th_plus
    p["th_minus"] = b.th_minus
    return p


def blocks_from(p: dict[str, float]) -> fm.Blocks:
    """The inverse of block_params; a missing name fails."""
    try:
        sq = fm.SquarerPoly(d=tuple(p[f"sq_d{k}"] for k in range(4)),
                            s=tuple(p[f"sq_s{k}"] for k in range(3)))
        dac = fm.Dac(fixed=(p["dac_fixed_a"], p["dac_fixed_b"]),
                     weights=tuple((p[f"dac_w{k}_a"], p[f"dac_w{k}_b"]) for k in range(fm.BITS)),
                     half=(p["dac_half_a"], p["dac_half_b"]))
        cp = fm.pass_table([p[f"pc_io{j}"] for j in range(3)],
                           [[p[f"pc_x{j}_c{k}"] for k in range(4)] for j in range(3)],
                           [[p[f"pc_y{j}_c{k}"] for k in range(4)] for j in range(3)])
        null = fm.NullDac(base=(p["null_base_x"], p["null_base_y"]),
                          weights=tuple((p[f"null_w{k}_x"], p[f"null_w{k}_y"]) for k in range(fm.BITS)))
        return fm.Blocks(sq=sq, dac=dac, cp=cp, null=null, th_plus=p["th_plus"], th_minus=p["th_minus"])
    except KeyError as e:
        raise fm.ModelError(f"parameter {e.args[0]} missing") from None


def write_params(path: Path, p: dict[str, float]) -> None:
    path.write_text("".join(f"{k} {v:.12e}\n" for k, v in p.items()))


def read_params(path: Path) -> dict[str, float]:
    """blocks.txt: "name value" lines, each name once, every value finite."""
    p: dict[str, float] = {}
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        f = ln.split()
        if not f:
            continue
        if len(f) != 2:
            raise fm.ModelError(f"{path}:{n}: expected 'name value', got {ln!r}")
        if f[0] in p:
            raise fm.ModelError(f"{path}:{n}: {f[0]} twice")
        try:
            v = float(f[1])
        except ValueError:
            raise fm.ModelError(f"{path}:{n}: not a number: {f[1]!r}") from None
        if not np.isfinite(v):
            raise fm.ModelError(f"{path}:{n}: {f[0]} is not finite")
        p[f[0]] = v
    return p


# ---- figures -----------------------------------------------------------------

def null_figures(null: fm.NullDac) -> dict[str, float]:
    """Step, steps and deviation from (31.5 - N) u of the floating current (mean of both sides)."""
    n = np.arange(fm.CODE_MAX + 1)
    ix, iy = null.current(n)
    i = (ix + iy) / 2
    u = null.u
    steps = -np.diff(i) / u
    return {
        "null_u_na": u * 1e9,
        "null_step_min_lsb": float(steps.min()),
        "null_step_max_lsb": float(steps.max()),
        "null_inl_lsb": float(np.max(np.abs(i - (31.5 - n) * u)) / u),
        "null_xy_na": float(np.max(np.abs(ix - iy))) * 1e9,
    }


def residual_figures(off_x: dict[int, float], off_y: dict[int, float], null: fm.NullDac,
                     th_minus: float) -> dict[str, float]:
    """The null on the transistors' offset at Y, code 32, then I_off(code) + I_null(N*) at X."""
    n = np.arange(fm.CODE_MAX + 1)
    _, ny = null.current(n)
    code = null_search(list(off_y[fm.NULL_AT] + ny), th_minus)
    nx, ny_star = null.current(code)
    res = {c: off_x[c] + float(nx) for c in off_x}
    out = {"null_code": code,
           "resid_y_c32_na": (off_y[fm.NULL_AT] + float(ny_star)) * 1e9}
    for c in (8, 32, 56):
        out[f"resid_c{c}_na"] = res[c] * 1e9
    out["resid_max_na"] = max(abs(v) for v in res.values()) * 1e9
    return out


def offset_slope(off: dict[int, float]) -> float:
    """Least-squares change of the offset a code (A)."""
    c = np.array(sorted(off))
    return float(np.polyfit(c, [off[k] for k in c], 1)[0])


def trim_figures(t: fm.Trim) -> dict[str, float]:
    return {"trim_null_code": t.null_code, "trim_c_plus": t.c_plus, "trim_c_minus": t.c_minus,
            "trim_code": t.code, "trim_sat": int(t.sat), "trim_r_kohm": t.r / 1e3,
            "trim_err_pct": t.err_pct, "trim_nonlin_pct": 100 * t.nonlin,
            "trim_offset_na": t.offset * 1e9}


# ---- the benches -------------------------------------------------------------

def main() -> int:
    t0 = time.time()
    run_dir, vdd, includes = prepare(BLOCKS, KIT_CELLS, ROOT / "cells")
    corner = env("SIGNOFF_CORNER")
    subs = {"VDD": f"{vdd:g}", "ROOT": str(ROOT)}

    def run(name: str, what: str, circuit: str, ctl: str, more: dict | None = None,
            extra: list[str] | None = None) -> str:
        t = time.time()
        d = bench.write_deck(run_dir, f"{name}.sp", f"model_err {corner}: {what}",
                             includes + (extra or []), circuit, ctl, dict(subs, **(more or {})))
        out = bench.ngspice(run_dir, d)
        print(f"model_err: {name} {time.time() - t:.1f} s", file=sys.stderr)
        return out

    # squarer: d(v) and s(v)
    run("squarer", "squarer block", (HERE / "squarer.cir").read_text(), (HERE / "squarer.ctl").read_text())
    v, ia, ib = read_columns(run_dir / "squarer.txt", 3)
    if len(v) != bench.NPTS:
        raise MeasureError(f"squarer.txt: {len(v)} points, expected {bench.NPTS}")
    sq = fm.fit_squarer_poly(v, ia, ib)

    # DAC: fixed part, weights, half step
    out = run("dac", "DAC block", (HERE / "dac.cir").read_text(), (HERE / "dac.ctl").read_text())
    dac = fm.fit_dac(bench.dac_rows(out))

    # pass stage: far_core without its squarer at three codes, this draw's squarer currents
    net_text = Path(env("SIGNOFF_NETLIST")).read_text()
    have = subckts(net_text)
    core = bench.subckt_text(net_text, "far_core")
    if core is None or not re.search(r"\bfar_squarer\b", core, flags=re.I):
        core = bench.subckt_text((ROOT / "cells" / "far_core.spice").read_text(), "far_core")
        if core is None:
            raise BenchError("cells/far_core.spice holds no far_core")
        for blk in bench.SC_BLOCKS:
            if blk not in have:
                includes.append(str(ROOT / "cells" / f"{blk}.spice"))
    (run_dir / "core_sc.spice").write_text(bench.core_without_squarer(core))
    lines, ios = [], []
    for j, c in enumerate(fm.SC_CODES):
        io_a, io_b = dac.io(c, dh=0)
        ios.append(dac.io_mean(c, dh=0))
        lines += [f"alter ioa dc = {io_a:.9e}", f"alter iob dc = {io_b:.9e}"]
        for n, k in enumerate(PASS_POINTS):
            lines += [f"alter ida dc = {ia[k]:.9e}", f"alter idb dc = {ib[k]:.9e}",
                      f"alter vxo dc = {0.9 + v[k] / 2:.9f}", f"alter vyo dc = {0.9 - v[k] / 2:.9f}",
                      "op", f'echo "pc {j * len(PASS_POINTS) + n} = $&i(vxm) $&i(vym)"', "destroy all"]
    out = run("pass", "square-root cells and current pass", (HERE / "sqrtcp.cir").read_text(),
              (HERE / "pass.ctl").read_text(), {"POINTS": "\n".join(lines)}, ["core_sc.spice"])
    rows = tagged_rows(out, "pc", 2)
    need_rows(rows, range(3 * len(PASS_POINTS)), "pc")
    cx, cy = [], []
    for j, c in enumerate(fm.SC_CODES):
        x = fm.ixy_ideal(ia[PASS_POINTS], ib[PASS_POINTS], *dac.io(c, dh=0))
        r = [rows[j * len(PASS_POINTS) + n] for n in range(len(PASS_POINTS))]
        cx.append(fm.fit_pass(x, [a for a, _ in r]))
        cy.append(fm.fit_pass(x, [-b for _, b in r]))
    cp = fm.pass_table(ios, cx, cy)

    # null DAC: code 0, each bit alone, all bits
    out = run("null", "null DAC block", (HERE / "null.cir").read_text(), (HERE / "null.ctl").read_text())
    rows = tagged_rows(out, "nrow", 2)
    need_rows(rows, [-1, 0, 1, 2, 3, 4, 5, 63], "nrow")
    null = fm.fit_null({k: (-a, b) for k, (a, b) in rows.items() if k != 63})
    ix63, iy63 = null.current(fm.CODE_MAX)
    superpos = max(abs(-rows[63][0] - ix63), abs(rows[63][1] - iy63))

    # comparator thresholds
    out = run("cmp", "comparator thresholds", (HERE / "cmp.cir").read_text(), (HERE / "cmp.ctl").read_text())
    th_plus = bench.figure(out, "th_plus")
    th_minus = bench.figure(out, "th_minus")

    # the transistors' offset at v = 0 over the codes (core rig, DH on)
    out = run("offset", "core rig at v = 0", f".include {ROOT / 'benches/inc/core_rig.cir'}\n",
              (HERE / "offset.ctl").read_text())
    rows = tagged_rows(out, "off", 2)
    need_rows(rows, OFFSET_CODES, "off")
    off_x = {c: rows[c][0] for c in OFFSET_CODES}
    off_y = {c: -rows[c][1] for c in OFFSET_CODES}

    # the model
    b = fm.Blocks(sq=sq, dac=dac, cp=cp, null=null, th_plus=th_plus, th_minus=th_minus)
    write_params(run_dir / "blocks.txt", block_params(b))
    n32 = fm.NULL_AT
    nx32, _ = null.current(n32)
    model_off = {c: float(fm.pin_current(b, "x", 0.0, c, n32, dh=1) - nx32) for c in (8, 32, 56)}
    fig: dict[str, float] = {}
    for c in (8, 32, 56):
        fig[f"off_c{c}_na"] = off_x[c] * 1e9
    fig["off_y_c32_na"] = off_y[32] * 1e9
    fig["off_slope_na"] = offset_slope(off_x) * 1e9
    for c in (8, 32, 56):
        fig[f"off_model_c{c}_na"] = model_off[c] * 1e9
    fig["off_model_err_na"] = max(abs(model_off[c] - off_x[c]) for c in (8, 32, 56)) * 1e9
    fig["sq_vos_mv"] = sq.v_os * 1e3
    fig["a_sc_x_c32"] = cp.x[1][1]
    fig["a_sc_y_c32"] = cp.y[1][1]
    fig.update(null_figures(null))
    fig["null_superpos_na"] = superpos * 1e9
    fig["cmp_th_plus_na"] = th_plus * 1e9
    fig["cmp_th_minus_na"] = th_minus * 1e9
    fig.update(residual_figures(off_x, off_y, null, th_minus))
    fig.update(trim_figures(fm.emulate_trim(b)))
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")
    print(f"model_err: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fm.ModelError, ValueError, OSError) as e:
        print(f"model_err: {e}", file=sys.stderr)
        sys.exit(1)
