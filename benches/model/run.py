# ============================================================================
# run.py                     model: the model against the transistors
# ============================================================================
"""Three blocks on their own benches and the core rig, at one corner: the squarer's slope, the DAC's
weights and the pass stage's gain a_sc give R(code), which is held to the transistors' R at the same
code (the rig's bisected code and code 32), both fitted at the pins over +-200 mV."""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from meas.ngrun import BAD as _BAD, BenchError, env, prepare, subckts  # noqa: E402,F401
from meas.ngrun import ngspice as _ngspice  # noqa: E402
from meas.fit import MeasureError, line_fit, read_columns  # noqa: E402
from model import far_model as fm  # noqa: E402

BLOCKS = ["far_squarer", "far_bias", "far_dac"]
SC_BLOCKS = ["far_fgavg", "far_sqrt", "far_cpass"]     # far_core's blocks besides the squarer
KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MID_CODE = 32
NPTS = 41                      # +-200 mV in 10 mV steps


def write_deck(run_dir: Path, name: str, title: str, includes: list[str], circuit: str, ctl: str,
               subs: dict) -> Path:
    body = circuit + "\n.control\nset num_threads=1\n" + ctl.rstrip() + "\n.endc\n.end\n"
    for k, v in subs.items():
        body = body.replace(f"@{k}@", v)
    if "@" in body:
        raise BenchError(f"{name}: a placeholder is left: {body[body.index('@'):][:20]!r}")
    deck = [f"* {title}"] + [f".include {p}" for p in includes] + [body]
    path = run_dir / name
    path.write_text("\n".join(deck))
    return path



# this bench's decks also print "failed" when a measure fails
BAD = re.compile(_BAD.pattern + r"|failed", re.I)


def ngspice(run_dir: Path, deck: Path) -> str:
    return _ngspice(run_dir, deck, BAD)


def figure(text: str, name: str) -> float:
    """The one line "NAME = number"; none, two or a non-number fails."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise MeasureError(f"{name}: found {len(hits)} times, expected once")
    try:
        v = float(hits[0])
    except ValueError:
        raise MeasureError(f"{name}: not a number: {hits[0]!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: not finite")
    return v


def subckt_text(text: str, name: str) -> str | None:
    """The subcircuit NAME of a netlist, continuation lines joined; None when it is not there."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", joined,
                  flags=re.M | re.S | re.I)
    return m.group(0).strip() if m else None


def core_without_squarer(core: str) -> str:
    """far_core_sc: far_core with its far_squarer instance cut out and the squarer's drain nets
    (its third and fourth ports: XG YG DA DB ...) added as the last two ports."""
    lines = core.splitlines()
    hits = [n for n, ln in enumerate(lines)
            if ln.strip()[:1].lower() == "x" and any(t.lower() == "far_squarer" for t in ln.split())]
    if len(hits) != 1:
        raise BenchError(f"far_core: {len(hits)} far_squarer instances, one expected")
    toks = lines[hits[0]].split()
    k = [t.lower() for t in toks].index("far_squarer")
    nodes = toks[1:k]
    if len(nodes) != 7:
        raise BenchError(f"far_core: far_squarer instance with {len(nodes)} nodes, 7 expected")
    head = lines[0].split()
    if len(head) < 3 or head[1].lower() != "far_core":
        raise BenchError("far_core: no .subckt line")
    ports = head[2:]
    if nodes[2] in ports or nodes[3] in ports:
        raise BenchError("far_core: the squarer's drains are ports already")
    out = [" ".join([".subckt", "far_core_sc"] + ports + [nodes[2], nodes[3]])]
    out += [ln for n, ln in enumerate(lines[1:], 1) if n != hits[0]]
    out[-1] = ".ends far_core_sc"
    return "\n".join(out) + "\n"


def dac_rows(text: str) -> dict[int, tuple[float, float]]:
    """Rows "dac N = IO_A IO_B" of dac.sp; a row twice or a garbled row fails."""
    rows: dict[int, tuple[float, float]] = {}
    for ln in text.splitlines():
        if not re.match(r"^\s*dac\s+-?\d+\s*=", ln):
            continue
        m = re.match(rf"^\s*dac\s+(-?\d+)\s*=\s*({NUM})\s+({NUM})\s*$", ln)
        if not m:
            raise MeasureError(f"dac: garbled row {ln.strip()!r}")
        k = int(m.group(1))
        if k in rows:
            raise MeasureError(f"dac: row {k} twice")
        rows[k] = (float(m.group(2)), float(m.group(3)))
    return rows


def sc_rows(text: str, n: int) -> list[float]:
    """Rows "sc K = IXY" of sqrtcp.sp, K = 0..n-1, each once."""
    rows: dict[int, float] = {}
    for ln in text.splitlines():
        if not re.match(r"^\s*sc\s+\d+\s*=", ln):
            continue
        m = re.match(rf"^\s*sc\s+(\d+)\s*=\s*({NUM})\s*$", ln)
        if not m:
            raise MeasureError(f"sc: garbled row {ln.strip()!r}")
        k = int(m.group(1))
        if k in rows:
            raise MeasureError(f"sc: row {k} twice")
        rows[k] = float(m.group(2))
    if sorted(rows) != list(range(n)):
        raise MeasureError(f"sc: rows {sorted(rows)} read, 0..{n - 1} expected")
    return [rows[k] for k in range(n)]


def pin_fit(path: Path) -> float:
    v, i = read_columns(path, 2)
    if len(v) != NPTS:
        raise MeasureError(f"{path.name}: {len(v)} points, expected {NPTS}")
    r, _, _ = line_fit(v, i, span=fm.SPAN)
    if r <= 0:
        raise MeasureError(f"{path.name}: R = {r:.4g} ohm")
    return r


def main() -> int:
    t0 = time.time()
    run_dir, vdd, includes = prepare(BLOCKS, KIT_CELLS, ROOT / "cells")
    temp_c = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    subs = {"VDD": f"{vdd:g}", "ROOT": str(ROOT)}

    # 1. the squarer
    d = write_deck(run_dir, "squarer.sp", f"model {corner}: squarer block", includes,
                   (HERE / "squarer.cir").read_text(), (HERE / "squarer.ctl").read_text(), subs)
    ngspice(run_dir, d)
    v, ia, ib = read_columns(run_dir / "squarer.txt", 3)
    if len(v) != NPTS:
        raise MeasureError(f"squarer.txt: {len(v)} points, expected {NPTS}")
    sq = fm.fit_squarer(v, ia, ib)

    # far_core without its squarer, from the netlist's far_core (from cells/ when the netlist is flat)
    net_text = Path(env("SIGNOFF_NETLIST")).read_text()
    have = subckts(net_text)
    core = subckt_text(net_text, "far_core")
    if core is None or not re.search(r"\bfar_squarer\b", core, flags=re.I):
        core = subckt_text((ROOT / "cells" / "far_core.spice").read_text(), "far_core")
        if core is None:
            raise BenchError("cells/far_core.spice holds no far_core")
        for b in SC_BLOCKS:
            if b not in have:
                includes.append(str(ROOT / "cells" / f"{b}.spice"))
    (run_dir / "core_sc.spice").write_text(core_without_squarer(core))

    # 2. the DAC
    d = write_deck(run_dir, "dac.sp", f"model {corner}: DAC block", includes,
                   (HERE / "dac.cir").read_text(), (HERE / "dac.ctl").read_text(), subs)
    dac = fm.fit_dac(dac_rows(ngspice(run_dir, d)))

    # 3. the transistors: core rig, bisected code and code 32
    d = write_deck(run_dir, "core.sp", f"model {corner}: core rig", includes,
                   f".include {ROOT / 'benches/inc/core_rig.cir'}\n", (HERE / "core.ctl").read_text(),
                   subs)
    out = ngspice(run_dir, d)
    code_f = figure(out, "core_code")
    code = int(round(code_f))
    if code != code_f or not 0 <= code <= fm.CODE_MAX:
        raise MeasureError(f"core_code: {code_f}")
    r_tr = pin_fit(run_dir / "core_trim.txt")
    r_tr_mid = pin_fit(run_dir / "core_mid.txt")

    # 4. the square-root cells and the current pass, fed the squarer's currents at every 5th point,
    #    with IO the DAC's at the bisected code, then at code 32
    pts = list(range(0, NPTS, 5))
    lines = []
    for m, c in enumerate((code, MID_CODE)):
        io_a, io_b = dac.io(c)
        lines += [f"alter ioa dc = {io_a:.9e}", f"alter iob dc = {io_b:.9e}"]
        for n, k in enumerate(pts):
            lines += [f"alter ida dc = {ia[k]:.9e}", f"alter idb dc = {ib[k]:.9e}",
                      f"alter vxo dc = {0.9 + v[k] / 2:.9f}", f"alter vyo dc = {0.9 - v[k] / 2:.9f}",
                      "op", f'echo "sc {m * len(pts) + n} = $&i(vxm)"']
    d = write_deck(run_dir, "sqrtcp.sp", f"model {corner}: square-root cells and current pass",
                   includes + ["core_sc.spice"], (HERE / "sqrtcp.cir").read_text(),
                   (HERE / "sqrtcp.ctl").read_text(), dict(subs, POINTS="\n".join(lines)))
    ixy = sc_rows(ngspice(run_dir, d), 2 * len(pts))
    a_sc = fm.fit_gain_sc(ia[pts], ib[pts], *dac.io(code), ixy[:len(pts)])
    a_sc_mid = fm.fit_gain_sc(ia[pts], ib[pts], *dac.io(MID_CODE), ixy[len(pts):])

    # the model at the same codes
    r_mod = fm.r_model(sq, dac, code, a_sc=a_sc)
    r_mod_mid = fm.r_model(sq, dac, MID_CODE, a_sc=a_sc_mid)
    r_mod_1 = fm.r_model(sq, dac, code)
    steps = dac.steps()
    q = fm.quantisation_pct(dac, code)
    t_sum, t_rss = fm.trim_error_pct(q, fm.TRIM_TERMS_PCT)
    temp_k = temp_c + 273.15
    gm_s = sq.beta_s * sq.vb          # each squarer device at v = 0
    fig = {
        "r_err_pct": fm.r_err_pct(r_mod, r_tr),
        "r_model_kohm": r_mod / 1e3,
        "r_tr_kohm": r_tr / 1e3,
        "code": code,
        "beta_s_uA_V2": sq.beta_s * 1e6,
        "a_sc": a_sc,
        "a_sc_mid": a_sc_mid,
        "r_err_first_pct": fm.r_err_pct(r_mod_1, r_tr),
        "io_code_ua": dac.io_mean(code) * 1e6,
        "r_err_mid_pct": fm.r_err_pct(r_mod_mid, r_tr_mid),
        "r_model_mid_kohm": r_mod_mid / 1e3,
        "r_tr_mid_kohm": r_tr_mid / 1e3,
        "model_code": fm.model_code(sq, dac, a_sc=a_sc),
        "model_step_min_na": float(steps.min()) * 1e9,
        "model_r31_32_pct": 100.0 * (fm.r_model(sq, dac, 32, a_sc=a_sc) / fm.r_model(sq, dac, 31, a_sc=a_sc) - 1.0),
        "vb_mv": sq.vb * 1e3,
        "sq_nonlin_pct": sq.nonlin * 100,
        "quant_pct": q,
        "trim_sum_pct": t_sum,
        "trim_rss_pct": t_rss,
        "sq_noise_pa": fm.squarer_input_noise(gm_s, 1.0 / r_mod, temp_k) * 1e12,
        "r_noise_pa": fm.resistor_noise_density(r_mod, temp_k) * 1e12,
    }
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")
    print(f"model: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fm.ModelError, ValueError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
