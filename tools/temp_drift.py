# ============================================================================
# temp_drift.py              R against temperature with the code held
# ============================================================================
"""The core rig (far_core's extraction with far_dac and far_bias) at tt_1v80_27C: the code nearest
200 kOhm found at 27 C, then held while the temperature moves from 0 to 70 C; R is the best-fit
slope over +-200 mV at each. The record goes to runs/temp_drift.txt."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from meas.fit import MeasureError, line_fit, read_columns  # noqa: E402
from meas.ngrun import SPICEINIT  # noqa: E402
import record  # noqa: E402

CORNER = "tt_1v80_27C"
TEMPS = (0, 10, 20, 27, 40, 50, 60, 70)
OUT = "build/temp_drift"
RECORD = "runs/temp_drift.txt"
POINTS = 21


class DriftError(RuntimeError):
    pass


def deck(header_lines: list[str]) -> str:
    """The core_dc run's header and circuit, then the code at 27 C and a sweep at each temperature."""
    ctl = ["set num_threads=1", f"source {ROOT}/benches/inc/find_code.ctl",
           'echo "drift_code = $&code"', "destroy all"]
    for t in TEMPS:
        ctl += [f"option temp = {t}", "dc vsw -0.2 0.2 0.02", "let vd = v(x) - v(y)",
                "let ix = i(vax)", f"wrdata drift_{t}.txt vd ix", "destroy all"]
    return "\n".join(header_lines + [".control"] + ctl + [".endc", ".end", ""])


def r_of(path: Path) -> tuple[float, float]:
    v, i = read_columns(path, 2)
    if len(v) != POINTS:
        raise DriftError(f"{path}: {len(v)} points, expected {POINTS}")
    r, _, nl = line_fit(v, i, span=0.2)
    return r, nl


def main() -> int:
    out = ROOT / OUT
    cmd = ["signoff", "sim", "signoff/far.toml", "core_dc", "--corner", CORNER, "--out", str(out)]
    print("temp-drift: " + " ".join(cmd), file=sys.stderr)
    if subprocess.run(cmd, cwd=ROOT).returncode != 0:
        raise DriftError("signoff sim core_dc failed")
    src = out / "spec" / "core_dc" / CORNER
    work = out / "drift"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(src / "cells.spice", work / "cells.spice")
    run = (src / "run.sp").read_text()
    # the header and the rig up to the bench's own control block
    head = run[:run.index(".control")].splitlines()
    if not any(re.match(r"^\.temp\s+27\b", ln) for ln in head):
        raise DriftError(f"{src / 'run.sp'}: no .temp 27 in its header")
    (work / "drift.sp").write_text(deck(head))
    (work / ".spiceinit").write_text(SPICEINIT)
    p = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=work, capture_output=True, text=True)
    (work / "drift.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"error|fatal", p.stdout, flags=re.I):
        raise DriftError(f"ngspice failed (see {work / 'drift.log'})")
    m = re.findall(r"^drift_code = (\d+)", p.stdout, flags=re.M)
    if len(m) != 1:
        raise DriftError("the code at 27 C was not printed once")
    rows = {t: r_of(work / f"drift_{t}.txt") for t in TEMPS}
    r27 = rows[27][0]
    lines = record.head("temp_drift.txt", "R against temperature with the code held",
                        "make temp-drift", "tools/temp_drift.py") + [
        "",
        f"corner   {CORNER} (process and supply), extracted core with far_dac and far_bias (core rig)",
        f"code     {m[0]}, the code nearest 200 kOhm at 27 C (benches/inc/find_code.ctl), held; DH off",
        "R        best-fit slope over +-200 mV at 0.9 V common mode, 21 points",
        "",
        f"{'T (C)':>6s} {'R (kOhm)':>10s} {'R/R(27 C) - 1 (%)':>18s} {'linearity (% FS)':>17s}",
    ]
    for t in TEMPS:
        r, nl = rows[t]
        lines.append(f"{t:6d} {r / 1e3:10.2f} {100 * (r / r27 - 1):18.2f} {100 * nl:17.3f}")
    slope = np.polyfit(TEMPS, [rows[t][0] / r27 for t in TEMPS], 1)[0]
    lines += ["", f"mean slope {1e6 * slope:.0f} ppm/K (least squares over 0-70 C)"]
    record.write(ROOT / RECORD, lines)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, MeasureError, ValueError, OSError) as e:
        print(f"temp-drift: {e}", file=sys.stderr)
        sys.exit(1)
