# ============================================================================
# model_yield.py             the trim's yield from model draws
# ============================================================================
"""Block samples from model_err at a corner, then draws of the model's parameters, each trimmed as
far_sar trims (model/far_model.py emulate_trim); the record goes to runs/model_yield_CORNER.txt."""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import err as model_err  # noqa: E402
import record  # noqa: E402
from model import far_model as fm  # noqa: E402

# ---- settings ----------------------------------------------------------------
CORNERS = ("ss_1v62_70C", "ff_1v98_0C")
SAMPLES = 60
DRAWS = 1000
DRAW_SEED = 20240601
CORES = 2
OUT = "build/model_yield"
RECORD = "runs/model_yield_{corner}.txt"
# the mismatch row in the sign-off run of this revision (mc_trim, extracted core): 30 of 30 samples
# at ss_1v62_70C, offset at X at code 32 sigma 107 nA untrimmed, 100 nA after trim
MC_LAST = {"ss_1v62_70C": (30, 30, 107, 100)}
GROUPS = {"squarer": "sq_", "dac": "dac_", "pass stage": "pc_", "null": "null_", "comparator": "th_"}
HIST_EDGES = np.arange(186.0, 214.5, 1.0)        # kOhm


class YieldError(RuntimeError):
    pass


# ---- block samples -----------------------------------------------------------

def run_samples(corner: str, samples: int, cores: int, out: str) -> None:
    cmd = ["signoff", "sim", "signoff/far.toml", "model_err", "--corner", corner,
           "--samples", str(samples), "-j", str(cores), "--out", out]
    print("model-yield: " + " ".join(cmd), file=sys.stderr)
    # a sample whose bench fails makes signoff sim exit non-zero: read_samples counts it as a miss
    p = subprocess.run(cmd, cwd=ROOT)
    print(f"model-yield: signoff sim exited {p.returncode}", file=sys.stderr)


def last_error(log: str) -> str:
    lines = [ln for ln in log.splitlines() if ln.strip()]
    return lines[-1].strip() if lines else "no output"


def read_samples(folder: Path, corner: str, samples: int) -> tuple[list[dict], list[dict], list[str]]:
    """Each sample's parameters (blocks.txt) and figures (command.log). A sample whose bench did not
    write its parameters is returned in the third list with its log's last line: it is a miss, never
    dropped. A sample with no log at all fails the run."""
    params, figs, lost = [], [], []
    for k in range(1, samples + 1):
        d = folder / f"{corner}_sample_{k}"
        try:
            log = (d / "command.log").read_text()
        except OSError as e:
            raise YieldError(f"sample {k}: {e}") from e
        if not (d / "blocks.txt").is_file():
            lost.append(f"sample {k}: {last_error(log)}")
            continue
        try:
            params.append(model_err.read_params(d / "blocks.txt"))
        except (OSError, fm.ModelError) as e:
            raise YieldError(f"sample {k}: {e}") from e
        figs.append({m.group(1): float(m.group(2))
                     for m in re.finditer(r"^(\w+) = (\S+)$", log, flags=re.M)})
    if not params:
        raise YieldError("no block sample was taken")
    names = list(params[0])
    for k, p in enumerate(params, 1):
        if list(p) != names:
            raise YieldError(f"sample {k}: its parameters differ from sample 1's")
    return params, figs, lost


# ---- draws -------------------------------------------------------------------

def group_of(name: str) -> str:
    hits = [g for g, prefix in GROUPS.items() if name.startswith(prefix)]
    if len(hits) != 1:
        raise YieldError(f"parameter {name}: belongs to {len(hits)} blocks")
    return hits[0]


def draw(params: list[dict], draws: int, seed: int) -> list[dict]:
    """Normal draws with each block's sample mean and covariance, the blocks independent:
    p = m + D^T z / sqrt(N - 1), D the N samples' deviations, z ~ N(0, I_N) per block and draw."""
    names = list(params[0])
    p = np.array([[s[n] for n in names] for s in params])
    n = p.shape[0]
    if n < 3:
        raise YieldError(f"{n} samples: too few for a spread")
    mean = p.mean(axis=0)
    dev = p - mean
    rng = np.random.default_rng(seed)
    out = np.tile(mean, (draws, 1))
    for g in GROUPS:
        cols = [j for j, name in enumerate(names) if group_of(name) == g]
        if not cols:
            raise YieldError(f"no parameter of the {g}")
        z = rng.standard_normal((draws, n))
        out[:, cols] += z @ dev[:, cols] / math.sqrt(n - 1)
    return [dict(zip(names, row)) for row in out]


def trim_all(draws: list[dict], **scheme) -> tuple[list[fm.Trim], int]:
    """Each draw's trim (scheme: emulate_trim's options); a draw the model can't trim is a miss."""
    trims, failed = [], 0
    for p in draws:
        try:
            trims.append(fm.emulate_trim(model_err.blocks_from(p), **scheme))
        except (fm.ModelError, ValueError):
            failed += 1
    return trims, failed


def yields(trims: list[fm.Trim], failed: int, taken: int, lost: int) -> tuple[float, float]:
    """The share of draws that pass at X and at Y, where a draw the model can't trim is a miss and
    the block samples a bench could not take count as misses in their share of all samples."""
    n = len(trims) + failed
    if n == 0 or taken <= 0:
        raise YieldError("no draw")
    share = taken / (taken + lost)
    y_x = sum(t.passed for t in trims) / n * share
    y_y = sum(t.passed_y for t in trims) / n * share
    return y_x, y_y


def untrimmed_offset(p: dict) -> float:
    """The model's offset at X, v = 0, code 32, null at its reset code, less the null's current."""
    b = model_err.blocks_from(p)
    nx, _ = b.null.current(fm.NULL_AT)
    return float(fm.pin_current(b, "x", 0.0, 32, fm.NULL_AT, dh=0) - nx)


# ---- statistics --------------------------------------------------------------

def wilson(k: int, n: int, z: float = 1.96) -> tuple[float, float]:
    """95% interval of a share k/n."""
    if n <= 0 or not 0 <= k <= n:
        raise YieldError(f"share {k} of {n}")
    p = k / n
    c = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n))
    d = 1 + z * z / n
    return (p + z * z / (2 * n) - c) / d, (p + z * z / (2 * n) + c) / d


def binom_cdf(k: int, n: int, p: float) -> float:
    """P(X <= k), X ~ B(n, p)."""
    return sum(math.comb(n, j) * p ** j * (1 - p) ** (n - j) for j in range(k + 1))


def spread(a) -> str:
    a = np.asarray(a, dtype=float)
    return f"mean {a.mean():.4g}  sigma {a.std(ddof=1):.4g}  min {a.min():.4g}  max {a.max():.4g}"


def histogram(r_kohm) -> list[str]:
    r = np.asarray(r_kohm)
    counts = [int(np.sum((r >= lo) & (r < hi))) for lo, hi in zip(HIST_EDGES[:-1], HIST_EDGES[1:])]
    lines = [f"below {HIST_EDGES[0]:.0f}    {int(np.sum(r < HIST_EDGES[0]))}"]
    lines += [f"{lo:.0f}-{hi:.0f}    {c}" for lo, hi, c in zip(HIST_EDGES[:-1], HIST_EDGES[1:], counts)]
    lines.append(f"{HIST_EDGES[-1]:.0f} and above    {int(np.sum(r >= HIST_EDGES[-1]))}")
    return lines


# ---- the record ----------------------------------------------------------------

def parameter_lines(params: list[dict]) -> list[str]:
    """Each block parameter's spread over the samples, in readable units."""
    def col(name):
        return np.array([p[name] for p in params])

    out = []
    g = col("sq_d1")
    out.append(f"squarer slope g_s          {spread(g * 1e3)}  (1e-3 sqrt(A)/V; sigma {100 * g.std(ddof=1) / g.mean():.2f} %)")
    out.append(f"squarer offset V_os        {spread(-col('sq_d0') / g * 1e3)}  (mV)")
    out.append(f"squarer bend d2            {spread(col('sq_d2') * 1e6)}  (1e-6 sqrt(A)/V^2)")
    for k in range(fm.BITS):
        for side in "ab":
            w = col(f"dac_w{k}_{side}")
            out.append(f"DAC weight {k} {side.upper()}             {spread(w * 1e9)}  (nA; sigma {100 * w.std(ddof=1) / w.mean():.2f} %)")
    for side in "ab":
        out.append(f"DAC fixed part {side.upper()}           {spread(col(f'dac_fixed_{side}') * 1e9)}  (nA)")
    for j, c in enumerate(fm.SC_CODES):
        for side in "xy":
            out.append(f"pass gain a_sc {side.upper()}, code {c:2d}   {spread(col(f'pc_{side}{j}_c1'))}")
            out.append(f"pass offset {side.upper()}, code {c:2d}      {spread(col(f'pc_{side}{j}_c0') * fm.I_UNIT * 1e9)}  (nA)")
            out.append(f"pass bend c2 {side.upper()}, code {c:2d}     {spread(col(f'pc_{side}{j}_c2') * fm.I_UNIT * 1e9)}  (nA at 1 uA)")
    u = np.array([model_err.blocks_from(p).null.u for p in params])
    out.append(f"null step u                {spread(u * 1e9)}  (nA)")
    for side in "xy":
        out.append(f"null at code 0, {side.upper()}          {spread(col(f'null_base_{side}') * 1e9)}  (nA)")
    out.append(f"comparator th_plus         {spread(col('th_plus') * 1e9)}  (nA)")
    out.append(f"comparator th_minus        {spread(col('th_minus') * 1e9)}  (nA)")
    return out


def record_lines(corner, params, figs, lost, draws, trims, failed, sample_trims, args,
                 command: str) -> list[str]:
    n = len(draws)
    passed = sum(t.passed for t in trims)
    passed_y = sum(t.passed_y for t in trims)
    lo, hi = wilson(passed, n)
    y_x, y_y = yields(trims, failed, len(params), len(lost))
    r = np.array([t.r / 1e3 for t in trims])
    r_y = np.array([t.r_y / 1e3 for t in trims])
    err = np.array([t.err_pct for t in trims])
    nl = np.array([100 * t.nonlin for t in trims])
    off = np.array([t.offset * 1e9 for t in trims])
    off_y = np.array([t.offset_y * 1e9 for t in trims])
    sat = sum(t.sat for t in trims)
    rail = sum(fm.CODE_MAX in (t.c_plus, t.c_minus) for t in trims)
    miss_r = sum(abs(t.err_pct) > fm.ERR_MAX_PCT for t in trims)
    miss_nl = sum(100 * t.nonlin >= fm.NONLIN_MAX_PCT for t in trims)
    s_pass = sum(t.passed for t in sample_trims)
    off_un = np.array([untrimmed_offset(p) * 1e9 for p in draws])
    off_tr = np.array([f["off_c32_na"] for f in figs])
    taken = len(params) + len(lost)
    lines = record.head(f"model_yield_{corner}.txt", "the trim's yield over model draws", command,
                        "tools/model_yield.py") + [
        "",
        "## Set-up",
        f"corner                 {corner}",
        f"block samples          {taken} (signoff sim model_err --samples {taken}: the sign-off's fixed seeds 1-{taken}); "
        f"{len(lost)} not taken, counted as misses",
        f"block benches          squarer, DAC, square-root cells and current pass at codes {', '.join(map(str, fm.SC_CODES))}, null DAC, comparator thresholds",
        f"draws                  {n} from the {len(params)} samples taken, numpy default_rng seed {args.seed}",
        "distribution           normal, each block's parameters with their samples' mean and covariance, blocks independent",
        "trim                   far_sar as built: null at code 32 against th_minus, rescaled for each trial code by far_sar's table, search + and search - on YO (meas/search.py); R fitted at X and at Y over +-200 mV with DH on",
        f"criterion              |R/200 kOhm - 1| <= {fm.ERR_MAX_PCT:g} % and linearity < {fm.NONLIN_MAX_PCT:g} % (row mismatch_trim, at X; Y beside it)",
        "",
        "## Yield",
        f"yield at X             {y_x:.3f} ({passed} of {n} draws pass, 95 % interval {lo:.3f}-{hi:.3f}, times {len(params)}/{taken} block samples taken)",
        f"yield at Y             {y_y:.3f} ({passed_y} of {n} draws pass)",
        f"draws not trimmable    {failed}",
        f"misses on R at X       {miss_r}",
        f"misses on linearity    {miss_nl}",
        f"SAT raised             {sat} ({sat / n:.3f})",
        f"a search at code 63    {rail} ({rail / n:.3f})",
        f"model on the samples   {s_pass} of {len(sample_trims)} pass",
    ]
    lines += ["", "## Block samples not taken (misses)"] + (lost or ["none"])
    lines += ["", "## Against the transistors"]
    if corner in MC_LAST:
        mc_pass, mc_n, mc_off, mc_trim_off = MC_LAST[corner]
        lines += [f"mc_trim (sign-off run of this revision, extracted core): {mc_pass} of {mc_n} = {mc_pass / mc_n:.3f}",
                  f"P(<= {mc_pass} of {mc_n} | model yield {y_x:.3f}) = {binom_cdf(mc_pass, mc_n, y_x):.3f}",
                  f"P(>= {mc_pass} of {mc_n} | model yield {y_x:.3f}) = "
                  f"{1 - (binom_cdf(mc_pass - 1, mc_n, y_x) if mc_pass > 0 else 0):.3f}"]
    else:
        lines.append(f"no sign-off row at {corner}; mc_trim's record at this corner is runs/mc_trim_{corner}.txt")
    lines += [
        "untrimmed offset at X, v = 0, code 32 (nA):",
        f"  model draws          {spread(off_un)}",
        f"  core rig, samples    {spread(off_tr)}",
        "",
        "## After trim (draws)",
        f"R at X (kOhm)          {spread(r)}",
        f"R at Y (kOhm)          {spread(r_y)}",
        f"R error at X (%)       {spread(err)}",
        f"linearity at X (% FS)  {spread(nl)}",
        f"offset at X (nA)       {spread(off)}",
        f"offset at Y (nA)       {spread(off_y)}",
        f"code                   {spread([t.code for t in trims])}",
        f"null code              {spread([t.null_code for t in trims])}",
        "",
        "## Histogram of R at X after trim (kOhm, count)",
    ] + histogram(r) + ["", "## Histogram of R at Y after trim (kOhm, count)"] + histogram(r_y)
    lines += ["", "## Block parameters over the samples"] + parameter_lines(params)
    return lines


def sample_folder(out: str, corner: str) -> Path:
    return ROOT / out / corner / "spec" / "model_err"


def main() -> int:
    ap = argparse.ArgumentParser(description="the trim's yield over model draws")
    ap.add_argument("--corner", choices=CORNERS, action="append",
                    help="a corner (repeat for more); default both")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--draws", type=int, default=DRAWS)
    ap.add_argument("--seed", type=int, default=DRAW_SEED)
    ap.add_argument("--cores", type=int, default=CORES)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--reuse", action="store_true", help="read the samples already in --out")
    args = ap.parse_args()
    if args.samples < 3 or args.draws < 1:
        raise YieldError("at least 3 samples and 1 draw")
    for corner in args.corner or CORNERS:
        if not args.reuse:
            run_samples(corner, args.samples, args.cores, f"{args.out}/{corner}")
        params, figs, lost = read_samples(sample_folder(args.out, corner), corner, args.samples)
        draws = draw(params, args.draws, args.seed)
        trims, failed = trim_all(draws)
        if not trims:
            raise YieldError("no draw could be trimmed")
        sample_trims, _ = trim_all(params)
        command = "make model-yield" if not args.reuse else "tools/model_yield.py --reuse"
        lines = record_lines(corner, params, figs, lost, draws, trims, failed, sample_trims, args,
                             command)
        record.write(ROOT / RECORD.format(corner=corner), lines)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (YieldError, fm.ModelError, ValueError, OSError) as e:
        print(f"model-yield: {e}", file=sys.stderr)
        sys.exit(1)
