# ============================================================================
# trim.py                    post script of the trim bench
# ============================================================================
"""The trimmed resistance from the staircase benches/trim.sp steps through after DONE.

stair.txt holds, for each of the 9 steps, V(X) - V(Y) and the current into X, both at the pins. R is the
best-fit slope (meas/fit.py); the steps must rise one after another (a stale .meas repeats a value).
"""
import os
import sys

from meas import post
from meas.fit import MeasureError, line_fit, read_columns


def figures(run_dir):
    v, i = read_columns(os.path.join(run_dir, "stair.txt"), 2)
    if len(v) != 9:
        raise MeasureError(f"stair.txt: {len(v)} steps, expected 9")
    # each step is read by its own .meas, and a failed .meas keeps the last value: a step that does
    # not rise above the one before, or a staircase that does not span the +-200 mV, fails
    steps = [b - a for a, b in zip(v[:-1], v[1:])]
    if min(steps) < 5e-3:
        raise MeasureError(f"stair.txt: the voltage does not rise at every step (least rise {min(steps):.3g} V)")
    if v[0] > -0.15 or v[-1] < 0.15:
        raise MeasureError(f"stair.txt: the steps span {v[0]:.3f} to {v[-1]:.3f} V, not about +-200 mV")
    r, i0, nl = line_fit(v, i)
    return {"r_kohm": r / 1e3, "offset_na": i0 * 1e9, "nonlin_pct": nl * 100}


def main():
    return post.run("trim", figures)


if __name__ == "__main__":
    sys.exit(main())
