# ============================================================================
# plots.py                   the datasheet's plots from a sign-off run
# ============================================================================
"""The datasheet's plots (doc/img/*.png) from core_dc's sweeps (diff.txt), core_ac's admittance
(y_*.txt), trim's staircase (stair.txt) and mc_trim's samples (command.log) of a sign-off run's
spec folder, by default build/signoff/far/spec. A missing file fails; make plots installs matplotlib."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.core_ac import read_complex  # noqa: E402
from meas.fit import line_fit, read_columns  # noqa: E402

CORNERS = ["tt_1v80_27C", "ss_1v62_0C", "ss_1v62_70C", "ff_1v98_0C"]
OUT = Path("doc/img")


def linearity(run):
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    for c in CORNERS:
        v, i, _ = read_columns(run / "core_dc" / c / "diff.txt", 3)
        m = np.abs(v) <= 0.2 + 1e-9
        r, i0, _ = line_fit(v, i, span=0.2)
        dev = (i[m] - (v[m] / r + i0)) / np.max(np.abs(i[m])) * 100
        ax.plot(v[m] * 1e3, dev, label=f"{c}: R {r / 1e3:.1f} kOhm")
    ax.set_xlabel("V(X) - V(Y) (mV)")
    ax.set_ylabel("deviation (% of full scale)")
    ax.set_title("Deviation from the best-fit line, core at the trimmed code (extracted core)", fontsize=8)
    ax.axhline(1, color="k", lw=0.5, ls=":")
    ax.axhline(-1, color="k", lw=0.5, ls=":")
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "linearity.png")


def admittance(run):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.0), dpi=90, sharex=True)
    for name, lab in (("y_0.txt", "0 mV"), ("y_p150.txt", "+150 mV"), ("y_m150.txt", "-150 mV")):
        f, y = read_complex(run / "core_ac" / "tt_1v80_27C" / name)
        a1.semilogx(f, 20 * np.log10(np.abs(y) / np.abs(y[0])), label=lab)
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(y))), label=lab)
    f = np.logspace(2, 8, 100)
    a1.axvline(200e3, color="k", lw=0.5, ls=":")
    a1.set_ylabel("|Y| / |Y(dc)| (dB)")
    a1.set_ylim(-20, 3)
    a2.set_ylabel("phase of Y (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("Admittance of the core, tt_1v80_27C, trimmed code (extracted core)", fontsize=8)
    a1.legend(fontsize=6)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "admittance.png")


def trimmed(run):
    fig, ax = plt.subplots(figsize=(5.5, 3.0), dpi=90)
    for c in CORNERS:
        v, i = read_columns(run / "trim" / c / "stair.txt", 2)
        r, _, _ = line_fit(v, i)
        ax.plot(v * 1e3, i * 1e6, "o-", ms=3, label=f"{c}: {r / 1e3:.1f} kOhm")
    ax.set_xlabel("V(X) - V(Y) at the pins (mV)")
    ax.set_ylabel("I(X) (uA)")
    ax.set_title("Whole IP after its power-up trim: the staircase (trim.sp, extracted core)", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "trimmed.png")


def sample_figure(path, name):
    """The one line "NAME = number" of a sample's command log."""
    hits = [ln.split("=", 1)[1] for ln in path.read_text().splitlines()
            if ln.split("=", 1)[0].strip() == name]
    if len(hits) != 1:
        raise SystemExit(f"{path}: {name} found {len(hits)} times")
    return float(hits[0])


def model_histogram(path, side="X"):
    """(bin edges in kOhm, counts, draws) of the model's draws at X or Y from a yield record."""
    text = path.read_text()
    edges, counts = [], []
    rows = text.split(f"## Histogram of R at {side} after trim")[1].split("##")[0].splitlines()
    for ln in rows[1:]:
        parts = ln.split()
        if len(parts) == 2 and "-" in parts[0]:
            lo, hi = (float(x) for x in parts[0].split("-"))
            edges.append(lo)
            counts.append(int(parts[1]))
    draws = re.findall(r"(?m)^draws\s+(\d+) ", text)
    if len(counts) < 10 or len(draws) != 1:
        raise SystemExit(f"{path}: no histogram at {side} or no count of draws")
    return np.array(edges + [hi]), np.array(counts), int(draws[0])


def record_samples(path):
    """R at X and at Y (kOhm) of each sample a mc_trim record holds; a miss the bench could not take
    has no R and is counted apart."""
    rx, ry, lost = [], [], 0
    head = None
    for ln in path.read_text().splitlines():
        f = ln.split()
        if f and f[0] == "sample":
            head = f
            continue
        if head is None or not f or not f[0].isdigit():
            continue
        if f[head.index("R_X/kOhm")] == "-":
            lost += 1
            continue
        rx.append(float(f[head.index("R_X/kOhm")]))
        ry.append(float(f[head.index("R_Y/kOhm")]))
    if head is None or len(rx) < 2:
        raise SystemExit(f"{path}: no samples")
    return np.array(rx), np.array(ry), lost


def mismatch_histogram(run):
    """R after trim at X and at Y: the sign-off's samples at ss_1v62_70C, the record's at ff_1v98_0C,
    each with the model's 1000 draws scaled to the samples."""
    logs = sorted((run / "mc_trim").glob("ss_1v62_70C_sample_*/command.log"))
    if len(logs) < 2:
        raise SystemExit(f"{run / 'mc_trim'}: no samples")
    ss = (np.array([sample_figure(p, "r_kohm") for p in logs]),
          np.array([sample_figure(p, "r_y_kohm") for p in logs]), 0,
          "sign-off run, mc_trim")
    ff = record_samples(Path("runs/mc_trim_ff_1v98_0C.txt")) + ("make mc-trim-ff",)
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.0), dpi=90, sharex=True)
    for row, (corner, (rx, ry, lost, source)) in enumerate((("ss_1v62_70C", ss), ("ff_1v98_0C", ff))):
        for col, (side, r) in enumerate((("X", rx), ("Y", ry))):
            ax = axes[row][col]
            ax.hist(r, bins=np.arange(184, 217, 1.0), color="tab:blue", edgecolor="k", lw=0.5,
                    label=f"transistors: {len(r)} samples ({source})" +
                          (f", {lost} not taken" if lost else ""))
            edges, counts, draws = model_histogram(Path(f"runs/model_yield_{corner}.txt"), side)
            ax.stairs(counts * len(r) / draws, edges, color="tab:red", lw=1.2,
                      label=f"model: {draws} draws scaled")
            for edge in (192, 208):
                ax.axvline(edge, color="k", lw=0.8, ls=":")
            ax.set_title(f"R at {side} after trim, {corner}; dotted: ±4%", fontsize=8)
            ax.legend(fontsize=5.5)
            ax.grid(alpha=0.3)
            if row == 1:
                ax.set_xlabel("R after trim (kOhm)")
            if col == 0:
                ax.set_ylabel("samples")
    fig.tight_layout()
    fig.savefig(OUT / "mismatch_r.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/far/spec")
    OUT.mkdir(parents=True, exist_ok=True)
    linearity(run)
    admittance(run)
    trimmed(run)
    mismatch_histogram(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
