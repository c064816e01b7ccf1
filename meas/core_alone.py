# ============================================================================
# core_alone.py              post script of the core_alone bench
# ============================================================================
"""Figures of benches/core_alone.sp from the files it wrote in $SIGNOFF_DIR.

bisect.txt holds the IO the deck settled on (A) and the two-point R there (kOhm); diff.txt the
sweep V(X) - V(Y) against the current into X over +-200 mV, fitted by meas/fit.py's line_fit.
Whether the deck reached 200 kOhm is the r_bisect_kohm row's to judge; a missing or garbled file,
or a sweep that does not span +-200 mV, gives no figure.
"""
import math
import os
import sys

from meas import post
from meas.fit import MeasureError, line_fit, read_columns

POINTS_MIN = 35         # 10 mV steps over +-200 mV give 41


def read_bisection(path):
    """IO (A) and the two-point R (kOhm) from the one line the deck echoes."""
    try:
        with open(path) as f:
            fields = f.read().split()
    except OSError as e:
        raise MeasureError(f"{path}: {e}") from e
    if len(fields) != 2:
        raise MeasureError(f"{path}: {len(fields)} fields, expected IO and R")
    try:
        io, rk = (float(x) for x in fields)
    except ValueError as e:
        raise MeasureError(f"{path}: {e}") from e
    if not 0 < io < 1e-4:
        raise MeasureError(f"{path}: IO of {io:.3g} A is not a bias current")
    if not math.isfinite(rk):
        raise MeasureError(f"{path}: the two-point R is not finite")
    return io, rk


def figures(run_dir):
    io, rk = read_bisection(os.path.join(run_dir, "bisect.txt"))
    v, i = read_columns(os.path.join(run_dir, "diff.txt"), 2)
    if len(v) < POINTS_MIN:
        raise MeasureError(f"diff.txt: {len(v)} points, expected at least {POINTS_MIN}")
    r, i0, nl = line_fit(v, i, span=0.2)
    return {"io_ua": io * 1e6, "r_bisect_kohm": rk, "r_kohm": r / 1e3, "offset_na": i0 * 1e9, "nonlin_pct": nl * 100}


def main():
    return post.run("core_alone", figures)


if __name__ == "__main__":
    sys.exit(main())
