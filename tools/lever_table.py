# ============================================================================
# lever_table.py             the trim's levers under mismatch, costed
# ============================================================================
"""Per-device budgets of the bend and of the terminals' gain difference G_X/G_Y - 1 at two corners
(model_bend's devices.txt), each candidate change's cost in phase margin on the extracted core and
in supply at tt, and the model's yield for each change, from the block samples of make model-yield
drawn 1000 times and trimmed by emulate_trim. The record goes to runs/lever_table.txt."""
from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_yield as my  # noqa: E402
import record  # noqa: E402
from meas import core_ac  # noqa: E402
from meas.fit import MeasureError  # noqa: E402
from meas.ngrun import SPICEINIT  # noqa: E402

# ---- settings ----------------------------------------------------------------
CORNERS = my.CORNERS
COST_CORNER = "ss_1v62_70C"      # the thinnest phase margin on the extracted core
OUT = "build/lever"
RECORD = "runs/lever_table.txt"
CORE_CELLS = ["far_core", "far_squarer", "far_sqrt", "far_fgavg", "far_cpass"]


class LeverError(RuntimeError):
    pass


# ---- levers --------------------------------------------------------------------

@dataclass(frozen=True)
class Lever:
    """A candidate change: devices (a pattern on model_bend's device paths) enlarged `area` times at
    the same W/L and current, and/or a trim scheme of emulate_trim; supply and time costs where the
    change has them (area at the same W/L and current costs none)."""
    name: str
    what: str
    devices: str = ""
    area: float = 1.0
    scheme: dict = field(default_factory=dict)
    idd_ua: float = 0.0
    note: str = ""


DEVICE_LEVERS = [
    Lever("copies_x4", "T_OUT copies NXB, NYA and replica units PB, QA: 4x area",
          r"xdut\.xcp\.x(nxb|nya|pb|qa)$", 4),
    Lever("replicas_x4", "T replicas PA1-4, QB1-4: 4x area",
          r"xdut\.xcp\.x(pa|qb)\d$", 4),
    Lever("cpass_mirror_x2", "current-pass PMOS mirrors MPP, MPY, MPQ, MPX: 2x area",
          r"xdut\.xcp\.xmp[pyqx]\d$", 2),
    Lever("cpass_mirror_x4", "current-pass PMOS mirrors: 4x area",
          r"xdut\.xcp\.xmp[pyqx]\d$", 4),
    Lever("avg_tail_x4", "averager tails MC1, MC2: 4x area",
          r"xdut\.xs[ab]\.xavg\.xmc", 4),
    Lever("avg_mirror_x2", "averager PMOS mirror MPD, MPM: 2x area",
          r"xdut\.xs[ab]\.xavg\.xmp[dm]", 2),
    Lever("level_shift_x4", "level-shifted mirror MPI, MPO: 4x area",
          r"xdut\.xs[ab]\.xmp[io]", 4),
]

SCHEME_LEVERS = [
    Lever("held", "the null code held through the searches (far_sar before its rescale table)",
          scheme={"rescale": False}, note="for reference: the rescale costs a 64-entry table in logic"),
    Lever("balanced", "balanced trim: search - reads XO, a null for each side (rescaled)",
          scheme={"balanced": True},
          note="far_null split in halves whose idle units are switched off (no more supply, est.), "
               "a second null search: 7 more cycles to DONE; not built"),
]

# scalings of a source about its samples' mean, for reference (no circuit behind them)
SCALINGS = [
    ("xy_x0.5", {"xy": 0.5}), ("xy_x0.7", {"xy": 0.7}), ("bend_x0.5", {"bend": 0.5}),
    ("cmp_x0.5", {"cmp": 0.5}),
]


# ---- model_bend's devices ------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str
    group: str
    bend: float          # one-sigma even-order term, % FS
    xy: float            # one-sigma G_X/G_Y - 1, %
    cgg: float           # gate capacitance at v = 0, F


def read_devices(path: Path) -> list[Device]:
    """devices.txt: "device group model w l mult sigma_vt_mv bend_pct xy_pct cgg_ff"."""
    out = []
    try:
        text = path.read_text()
    except OSError as e:
        raise LeverError(f"{path}: {e}") from e
    for n, ln in enumerate(text.splitlines(), 1):
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split()
        if len(f) != 10:
            raise LeverError(f"{path}:{n}: 10 fields expected, got {len(f)}")
        try:
            bend, xy, cgg = float(f[7]), float(f[8]), float(f[9]) * 1e-15
        except ValueError:
            raise LeverError(f"{path}:{n}: not a number in {ln!r}") from None
        if not (math.isfinite(bend) and math.isfinite(xy) and cgg > 0):
            raise LeverError(f"{path}:{n}: bad values in {ln!r}")
        out.append(Device(f[0], f[1], bend, xy, cgg))
    if not out:
        raise LeverError(f"{path}: no device")
    return out


def rss(values) -> float:
    return math.sqrt(sum(v * v for v in values))


def group_budget(devs: list[Device], attr: str) -> list[tuple[str, float]]:
    groups: dict[str, list[float]] = {}
    for d in devs:
        groups.setdefault(d.group, []).append(getattr(d, attr))
    return sorted(((g, rss(v)) for g, v in groups.items()), key=lambda r: -r[1])


def lever_scales(devs: list[Device], lever: Lever) -> tuple[float, float]:
    """The bend's and the X/Y difference's RSS after the lever over before: each enlarged device's
    term falls as 1/sqrt(area)."""
    pat = re.compile(lever.devices) if lever.devices else None
    hit = [pat is not None and bool(pat.search(d.path)) for d in devs]
    if pat is not None and not any(hit):
        raise LeverError(f"lever {lever.name}: no device matches {lever.devices!r}")
    s = [1 / math.sqrt(lever.area) if h else 1.0 for h in hit]
    bend0, xy0 = rss(d.bend for d in devs), rss(d.xy for d in devs)
    bend1 = rss(d.bend * k for d, k in zip(devs, s))
    xy1 = rss(d.xy * k for d, k in zip(devs, s))
    return bend1 / bend0, xy1 / xy0


# ---- gate nodes in the extracted core ------------------------------------------

def cell_lines(paths) -> dict[str, tuple[list[str], list[str]]]:
    """Each subcircuit's ports and element lines (continuations joined), by lower-case name."""
    out = {}
    for p in paths:
        text = re.sub(r"\n\+", " ", Path(p).read_text())
        for m in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", text,
                             flags=re.M | re.S | re.I):
            body = [ln for ln in m.group(3).splitlines() if ln.strip() and not ln.startswith("*")]
            out[m.group(1).lower()] = ([t.lower() for t in m.group(2).split()], body)
    return out


def gate_nodes(cells, top: str = "far_core", path: str = "xdut", nets: dict | None = None,
               prefix: str = "") -> dict[str, str]:
    """Each MOS under top: its gate's net as the extraction names it (far_core's own nets and ports
    as they are, a subcircuit's inner nets as INSTANCE_NET, instances joined by '_')."""
    ports, body = cells[top]
    nets = nets or {p: p for p in ports}

    def net(name: str) -> str:
        name = name.lower()
        return nets.get(name, f"{prefix}{name}")

    out = {}
    for ln in body:
        f = ln.split()
        if not f[0].lower().startswith("x"):
            continue
        inst = f[0].lower()
        sub = [t for t in f[1:] if t.lower() in cells]
        if sub:
            cell = sub[0].lower()
            conn = f[1:1 + len(cells[cell][0])]
            inner = {p: net(c) for p, c in zip(cells[cell][0], conn)}
            out.update(gate_nodes(cells, cell, f"{path}.{inst}", inner, f"{prefix}{inst}_"))
        elif any(t.startswith("sky130_fd_pr__") and "fet" in t for t in f):
            out[f"{path}.{inst}"] = net(f[2])
    return out


def extracted_nodes(netlist: str) -> dict[str, str]:
    """far_core's nets in the extracted netlist, by lower-case name."""
    m = re.search(r"^\.subckt\s+far_core\b(.*?)^\.ends", netlist, flags=re.M | re.S | re.I)
    if not m:
        raise LeverError("the extracted netlist holds no far_core")
    names = set()
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f and f[0][0].lower() in "xcrd":
            names.update(t for t in f[1:5] if "=" not in t)
    return {n.lower(): n for n in names}


def added_caps(devs: list[Device], gates: dict[str, str], nodes: dict[str, str],
               lever: Lever) -> dict[str, float]:
    """The gate capacitance the lever adds, (area - 1) times each enlarged device's, by extracted node."""
    pat = re.compile(lever.devices)
    caps: dict[str, float] = {}
    for d in devs:
        if not pat.search(d.path):
            continue
        g = gates.get(d.path)
        if g is None or g.lower() not in nodes:
            raise LeverError(f"{d.path}: its gate net {g!r} is not in the extracted core")
        node = nodes[g.lower()]
        caps[node] = caps.get(node, 0.0) + (lever.area - 1) * d.cgg
    return caps


def phase_with(ac_dir: Path, work: Path, caps: dict[str, float]) -> float:
    """core_ac's phase margin with capacitors added at the extracted core's nodes."""
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(ac_dir, work)
    cells = work / "cells.spice"
    text = cells.read_text()
    m = re.search(r"^\.subckt\s+far_core\b.*?^(\.ends)", text, flags=re.M | re.S | re.I)
    if not m:
        raise LeverError(f"{cells}: no far_core")
    add = "".join(f"Clever{k} {n} VSS {c:.4e}\n" for k, (n, c) in enumerate(sorted(caps.items())))
    cells.write_text(text[:m.start(1)] + add + text[m.start(1):])
    # the copy runs in its own folder: the project's control files by their full path
    deck = work / "run.sp"
    deck.write_text(re.sub(r"^(\s*source\s+)(benches/)", rf"\g<1>{ROOT}/\2", deck.read_text(), flags=re.M))
    (work / ".spiceinit").write_text(SPICEINIT)
    for y in core_ac.BIASES:
        (work / y).unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        raise LeverError(f"ngspice in {work} exited {p.returncode}")
    try:
        return core_ac.figures(str(work))["pm_deg"]
    except MeasureError as e:
        raise LeverError(f"{work}: {e}") from e


# ---- the model's draws under a change ------------------------------------------

def scaled(draws: list[dict], xy: float = 1.0, bend: float = 1.0, cmp: float = 1.0) -> list[dict]:
    """Draws with a source's spread scaled about its mean over the draws: xy the difference of the
    sides' gains c1 (their mean kept), bend the pass stage's c2 and c3, cmp both thresholds."""
    out = [dict(p) for p in draws]

    def about_mean(values, s):
        v = np.asarray(values, dtype=float)
        return v.mean() + s * (v - v.mean())

    for j in range(3):
        cx = np.array([p[f"pc_x{j}_c1"] for p in out])
        cy = np.array([p[f"pc_y{j}_c1"] for p in out])
        mid, diff = (cx + cy) / 2, about_mean(cx - cy, xy)
        for p, m, d in zip(out, mid, diff):
            p[f"pc_x{j}_c1"], p[f"pc_y{j}_c1"] = m + d / 2, m - d / 2
        for side in "xy":
            for k in (2, 3):
                name = f"pc_{side}{j}_c{k}"
                for p, v in zip(out, about_mean([p[name] for p in out], bend)):
                    p[name] = v
    for name in ("th_plus", "th_minus"):
        for p, v in zip(out, about_mean([p[name] for p in out], cmp)):
            p[name] = v
    return out


def model_yield(draws, taken: int, lost: int, scheme: dict, **scales) -> tuple[float, float]:
    trims, failed = my.trim_all(scaled(draws, **scales), **scheme)
    return my.yields(trims, failed, taken, lost)


# ---- runs ------------------------------------------------------------------------

def signoff_sim(bench: str, corner: str, out: Path, cores: int = 1) -> None:
    cmd = ["signoff", "sim", "signoff/far.toml", bench, "--corner", corner, "--out", str(out),
           "-j", str(cores)]
    print("lever-table: " + " ".join(cmd), file=sys.stderr)
    p = subprocess.run(cmd, cwd=ROOT)
    if p.returncode != 0:
        raise LeverError(f"signoff sim {bench} at {corner} exited {p.returncode}")


def main() -> int:
    ap = argparse.ArgumentParser(description="the trim's levers under mismatch, costed")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--samples", default=my.OUT, help="make model-yield's output folder")
    ap.add_argument("--nsamples", type=int, default=my.SAMPLES)
    ap.add_argument("--draws", type=int, default=my.DRAWS)
    ap.add_argument("--reuse", action="store_true", help="reuse model_bend and core_ac runs in --out")
    args = ap.parse_args()
    out = ROOT / args.out

    # budgets by device at both corners, and the extracted core's phase at the cost corner
    devs = {}
    for corner in CORNERS:
        folder = out / f"bend_{corner}"
        if not args.reuse:
            signoff_sim("model_bend", corner, folder)
        devs[corner] = read_devices(folder / "spec" / "model_bend" / corner / "devices.txt")
    ac = out / "ac"
    if not args.reuse:
        signoff_sim("core_ac", COST_CORNER, ac)
    ac_dir = ac / "spec" / "core_ac" / COST_CORNER
    pm0 = core_ac.figures(str(ac_dir))["pm_deg"]
    nodes = extracted_nodes((ac_dir / "cells.spice").read_text())
    gates = gate_nodes(cell_lines([ROOT / "cells" / f"{c}.spice" for c in CORE_CELLS]))

    # block samples and draws at both corners
    draws, counts = {}, {}
    for corner in CORNERS:
        params, _, lost = my.read_samples(my.sample_folder(args.samples, corner), corner, args.nsamples)
        draws[corner] = my.draw(params, args.draws, my.DRAW_SEED)
        counts[corner] = (len(params), len(lost))

    def yields_at(scheme=None, **scales) -> list[str]:
        cells = []
        for corner in CORNERS:
            y_x, y_y = model_yield(draws[corner], *counts[corner], scheme or {}, **scales)
            cells.append(f"{y_x:.3f} (Y {y_y:.3f})")
        return cells

    rows = [("as built", "-", "-", "0", *yields_at())]
    scheme_rows, device_rows, combo_rows = [], [], []
    for lever in SCHEME_LEVERS:
        scheme_rows.append((lever.what, "0", f"+{lever.idd_ua:g}", lever.note,
                            *yields_at(lever.scheme)))
    costs = {}
    for lever in DEVICE_LEVERS:
        caps = added_caps(devs[COST_CORNER], gates, nodes, lever)
        pm = phase_with(ac_dir, out / f"cost_{lever.name}", caps)
        costs[lever.name] = pm - pm0
        sc = {c: lever_scales(devs[c], lever) for c in CORNERS}
        cells = []
        for corner in CORNERS:
            b, x = sc[corner]
            y_x, y_y = model_yield(draws[corner], *counts[corner], {}, xy=x, bend=b)
            cells.append(f"{y_x:.3f} (Y {y_y:.3f})")
        added = ", ".join(f"{n} +{c * 1e15:.0f} fF" for n, c in sorted(caps.items()))
        device_rows.append((lever.what, f"{pm - pm0:+.1f}", "0",
                            " / ".join(f"bend x{sc[c][0]:.2f}, X/Y x{sc[c][1]:.2f}" for c in CORNERS),
                            added, *cells))
    scaling_rows = [(name, *yields_at(**kw)) for name, kw in SCALINGS]
    for scheme in SCHEME_LEVERS[1:]:
        for lever in DEVICE_LEVERS:
            cells = []
            for corner in CORNERS:
                b, x = lever_scales(devs[corner], lever)
                y_x, y_y = model_yield(draws[corner], *counts[corner], scheme.scheme, xy=x, bend=b)
                cells.append(f"{y_x:.3f} (Y {y_y:.3f})")
            combo_rows.append((f"{scheme.name} + {lever.name}", f"{costs[lever.name]:+.1f}",
                               f"+{scheme.idd_ua:g}", *cells))

    lines = record.head("lever_table.txt", "the trim's levers under mismatch, costed",
                        "make lever-table", "tools/lever_table.py") + [
        "",
        "## Set-up",
        "budgets   model_bend at each corner (schematic cells at the corner's trimmed code): each core",
        "          device's threshold stepped 5 mV, its effect on the even-order term (% FS at +-200 mV)",
        "          and on G_X/G_Y - 1 times the kit's threshold sigma for its area; groups add by RSS",
        f"phase     core_ac at {COST_CORNER} on the extracted core (pm {pm0:.1f} deg as drawn), with",
        "          (area - 1) times each enlarged device's gate capacitance at v = 0 added at its gate",
        "          node; the wider drain junctions and the redrawn wiring are not in it",
        "supply    area at the same W/L and current costs none; the schemes' costs are estimates",
        f"yield     {args.draws} model draws a corner from make model-yield's block samples "
        f"({', '.join(f'{c}: {counts[c][0]} taken, {counts[c][1]} not' for c in CORNERS)}; "
        "samples not taken count as misses), trimmed by emulate_trim; a device lever scales the",
        "          X/Y gain difference and the bend about their means by its RSS ratio at that corner",
        "",
    ]
    for corner in CORNERS:
        lines.append(f"## Budget by group at {corner} (one sigma)")
        lines.append(f"{'group':16s} {'bend % FS':>10s} {'X/Y %':>8s}")
        xy = dict(group_budget(devs[corner], "xy"))
        for g, b in group_budget(devs[corner], "bend"):
            lines.append(f"{g:16s} {b:10.3f} {xy.get(g, 0.0):8.3f}")
        lines.append(f"{'RSS':16s} {rss(d.bend for d in devs[corner]):10.3f} "
                     f"{rss(d.xy for d in devs[corner]):8.3f}")
        lines.append("")
    head = f"yield at X (Y) {CORNERS[0]} | {CORNERS[1]}"
    lines.append(f"## Yield as built: {head}")
    lines.append(f"as built: {rows[0][4]} | {rows[0][5]}")
    lines += ["", f"## Device levers: phase on the extracted core (deg), supply (uA), effect; {head}"]
    for r in device_rows:
        lines.append(f"{r[0]}: {r[1]} deg, {r[2]} uA; {r[3]}; added {r[4]}; {r[5]} | {r[6]}")
    lines += ["", f"## Trim schemes: phase, supply (uA), note; {head}"]
    for r in scheme_rows:
        lines.append(f"{r[0]}: {r[1]} deg, {r[2]} uA ({r[3]}); {r[4]} | {r[5]}")
    lines += ["", f"## Schemes with device levers: phase, supply; {head}"]
    for r in combo_rows:
        lines.append(f"{r[0]}: {r[1]} deg, {r[2]} uA; {r[3]} | {r[4]}")
    lines += ["", f"## A source scaled about its mean (no circuit behind it); {head}"]
    for r in scaling_rows:
        lines.append(f"{r[0]}: {r[1]} | {r[2]}")
    record.write(ROOT / RECORD, lines)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LeverError, my.YieldError, ValueError, OSError) as e:
        print(f"lever-table: {e}", file=sys.stderr)
        sys.exit(1)
