# ============================================================================
# cmp_mismatch.py            comparator thresholds under mismatch, two corners
# ============================================================================
"""model_err's fixed-seed samples at ss_1v62_70C and ff_1v98_0C; each sample's comparator
thresholds (cmp_th_plus_na, cmp_th_minus_na) go to runs/cmp_mismatch.txt. A sample without both
thresholds is a miss: it is listed with its reason and the run exits 1."""
from __future__ import annotations

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import record  # noqa: E402
from meas.fit import MeasureError  # noqa: E402
from run import figure  # noqa: E402  (the model benches' reader of "NAME = number")

# ---- settings ----------------------------------------------------------------
CORNERS = ("ss_1v62_70C", "ff_1v98_0C")
SAMPLES = 60
CORES = 2
OUT = "build/cmp_mismatch"
RECORD = "runs/cmp_mismatch.txt"
FIGURES = ("cmp_th_plus_na", "cmp_th_minus_na")


class RecordError(RuntimeError):
    pass


@dataclass
class Sample:
    index: int
    th_plus: float | None = None
    th_minus: float | None = None
    miss: str = ""


# ---- one sample's figures ------------------------------------------------------

def miss_reason(folder: Path) -> str:
    """The comparator deck's own error line, else the command's last line."""
    for name in ("cmp.log", "command.log"):
        p = folder / name
        if p.exists():
            lines = [ln.strip() for ln in p.read_text(errors="replace").splitlines() if ln.strip()]
            errors = [ln for ln in lines if ln.lower().startswith("error")]
            if errors:
                return errors[-1]
            if name == "command.log" and lines:
                return lines[-1]
    return "no log"


def read_sample(folder: Path, index: int) -> Sample:
    s = Sample(index)
    log = folder / "command.log"
    if not log.exists():
        s.miss = f"no run ({folder.name} has no command.log)"
        return s
    text = log.read_text(errors="replace")
    try:
        s.th_plus, s.th_minus = (figure(text, n) for n in FIGURES)
    except MeasureError as e:
        s.th_plus = s.th_minus = None
        s.miss = f"{e}: {miss_reason(folder)}"
    return s


def read_corner(folder: Path, corner: str, samples: int) -> list[Sample]:
    """Samples 1..N of one corner; a folder with no sample at all is a run that did not happen."""
    if not any(folder.glob(f"{corner}_sample_*")):
        raise RecordError(f"{folder}: no sample of {corner}")
    return [read_sample(folder / f"{corner}_sample_{k}", k) for k in range(1, samples + 1)]


# ---- statistics --------------------------------------------------------------

def spread(values) -> dict[str, float]:
    a = np.asarray(values, dtype=float)
    if a.size < 2:
        raise RecordError(f"{a.size} values: too few for a spread")
    return {"mean": float(a.mean()), "sigma": float(a.std(ddof=1)),
            "min": float(a.min()), "max": float(a.max())}


def corner_rows(samples: list[Sample]) -> dict[str, dict[str, float]]:
    """th+, th- and (th+ - th-)/2, the part R carries after the null, over the measured samples."""
    got = [s for s in samples if not s.miss]
    plus = [s.th_plus for s in got]
    minus = [s.th_minus for s in got]
    return {"th_plus": spread(plus), "th_minus": spread(minus),
            "half_difference": spread([(p - m) / 2 for p, m in zip(plus, minus)])}


# ---- the record ----------------------------------------------------------------

def corner_text(corner: str, samples: list[Sample]) -> list[str]:
    misses = [s for s in samples if s.miss]
    lines = [f"## {corner}", f"samples measured       {len(samples) - len(misses)} of {len(samples)}",
             f"misses                 {len(misses)}"]
    lines += [f"  sample {s.index:3d}           {s.miss}" for s in misses]
    if len(samples) - len(misses) >= 2:
        lines += ["", "figure (nA)            mean     sigma    min      max"]
        for name, r in corner_rows(samples).items():
            lines.append(f"{name:<22} {r['mean']:<8.2f} {r['sigma']:<8.2f} {r['min']:<8.2f} {r['max']:.2f}")
    lines += ["", "sample  th_plus  th_minus  (nA)"]
    for s in samples:
        lines.append(f"{s.index:6d}  miss" if s.miss else f"{s.index:6d}  {s.th_plus:<8.1f} {s.th_minus:.1f}")
    return lines + [""]


def revision() -> str:
    p = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() or "unknown"


def record_lines(results: dict[str, list[Sample]], command: str) -> list[str]:
    lines = record.head("cmp_mismatch.txt", "comparator thresholds under mismatch", command,
                        "tools/cmp_mismatch.py") + [
        "",
        "## Set-up",
        "bench                  model_err's comparator deck (benches/model/cmp.cir, cmp.ctl): far_cmp fed by",
        "                       far_bias, bisection of +-512 nA to 1 nA, strobes at +600 nA, D, -600 nA, D",
        f"revision               {revision()}",
        "samples                signoff sim model_err --samples N: the sign-off's fixed seeds 1-N",
        "th_plus                threshold with 1 uA on both inputs (search +)",
        "th_minus               threshold with the pedestals only (search - and the null)",
        "half_difference        (th_plus - th_minus)/2, what R carries after the null",
        "",
    ]
    for corner, samples in results.items():
        lines += corner_text(corner, samples)
    return lines


def run_corner(corner: str, samples: int, cores: int, out: Path) -> None:
    """signoff sim exits non-zero when a sample fails; those samples are read as misses."""
    cmd = ["signoff", "sim", "signoff/far.toml", "model_err", "--corner", corner,
           "--samples", str(samples), "-j", str(cores), "--out", str(out)]
    print("cmp-mismatch: " + " ".join(cmd), file=sys.stderr)
    subprocess.run(cmd, cwd=ROOT)


def main() -> int:
    ap = argparse.ArgumentParser(description="comparator thresholds under mismatch")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--cores", type=int, default=CORES)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--record", default=RECORD)
    ap.add_argument("--reuse", action="store_true", help="read the samples already in --out")
    args = ap.parse_args()
    if args.samples < 2:
        raise RecordError("at least 2 samples")
    results = {}
    for corner in CORNERS:
        out = ROOT / args.out / corner
        if not args.reuse:
            run_corner(corner, args.samples, args.cores, out)
        results[corner] = read_corner(out / "spec" / "model_err", corner, args.samples)
    command = "make cmp-mismatch" if not args.reuse else "tools/cmp_mismatch.py --reuse"
    record.write(ROOT / args.record, record_lines(results, command))
    misses = sum(bool(s.miss) for samples in results.values() for s in samples)
    if misses:
        print(f"cmp-mismatch: {misses} samples missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as e:
        print(f"cmp-mismatch: {e}", file=sys.stderr)
        sys.exit(1)
