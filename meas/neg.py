# ============================================================================
# neg.py                     post of benches/neg.sp and neg_ac.sp
# ============================================================================
"""Figures of the negative mode: both staircases' fits (neg), the loop's phase margins and the
step (neg_ac, `python3 -m meas.neg ac`)."""
import math
import os
import sys

import numpy as np

from meas import post
from meas.core_ac import phase_margin, read_complex
from meas.fit import MeasureError, line_fit, read_columns

R_NOM = 200e3
STEPS = 9
BIASES = ("0", "p150", "m150")
T_STEP = 0.51e-6     # end of the deck's 10 ns edge
SETTLE_BAND = 0.02   # of the step


# ---- staircases --------------------------------------------------------------
def staircase(path):
    """(R in ohm, offset in A, largest deviation as a fraction of full scale) of one staircase.

    Each step is read by its own .meas and a failed .meas keeps the last value, so a step whose
    voltage does not rise (a stale one repeats it exactly), or a staircase that does not cross zero,
    fails. A low resistance is measured, not refused: a short holds the pins within a few mV of each
    other through the sources' 1 kOhm, so the rise of a step may be well under a millivolt.
    """
    v, i = read_columns(path, 2)
    if len(v) != STEPS:
        raise MeasureError(f"{path}: {len(v)} steps, expected {STEPS}")
    rise = np.diff(v)
    if np.min(rise) <= 0:
        raise MeasureError(f"{path}: the voltage does not rise at every step (least rise {np.min(rise):.3g} V)")
    if v[0] >= 0 or v[-1] <= 0:
        raise MeasureError(f"{path}: the steps span {v[0]:.3f} to {v[-1]:.3f} V, not across zero")
    return line_fit(v, i)


# ---- loop on 1 pF --------------------------------------------------------------
def worst_margin(run_dir, mode):
    """Least phase margin on 1 pF over the three biases, and the net resistance at v = 0 (ohm)."""
    margins = []
    for tag in BIASES:
        f, y = read_complex(os.path.join(run_dir, f"{mode}_y_{tag}.txt"))
        margins.append(phase_margin(f, y))
        if tag == "0":
            g0 = y[0].real
    if g0 == 0 or not math.isfinite(g0):
        raise MeasureError(f"{mode}: no conductance at the lowest frequency")
    return min(margins), 1.0 / g0


# ---- step ---------------------------------------------------------------------
def step_response(t, v, t_step=T_STEP, band=SETTLE_BAND):
    """(settling time after t_step in s, overshoot as a fraction of the step) of one step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 20 or not np.all(np.diff(t) > 0) or not np.all(np.isfinite(v)):
        raise MeasureError("step: too few, unordered or non-finite points")
    before = t < t_step - 0.01e-6
    tail = t >= t[-1] - 0.1 * (t[-1] - t_step)
    if np.count_nonzero(before) < 3 or np.count_nonzero(tail) < 3:
        raise MeasureError("step: the run does not cover the time before the step and its end")
    v0, vf = float(np.mean(v[before])), float(np.mean(v[tail]))
    dv = vf - v0
    if abs(dv) < 10e-3:
        raise MeasureError(f"step: the node moves only {dv * 1e3:.2f} mV")
    if np.ptp(v[tail]) > band * abs(dv) / 4:
        raise MeasureError("step: still moving at the end of the run")
    after = t >= t_step
    over = max(0.0, float(np.max((v[after] - vf) * np.sign(dv)))) / abs(dv)
    out = np.nonzero(after & (np.abs(v - vf) > band * abs(dv)))[0]
    settle = 0.0 if out.size == 0 else float(t[min(out[-1] + 1, t.size - 1)] - t_step)
    return settle, over


# ---- figures --------------------------------------------------------------------
def figures(run_dir):
    rn, i0n, nln = staircase(os.path.join(run_dir, "neg_stair.txt"))
    rp, _, nlp = staircase(os.path.join(run_dir, "pos_stair.txt"))
    return {
        "r_neg_kohm": rn / 1e3,
        # -R, so a resistor that stayed positive reads -200 %, never |R|'s small error
        "neg_err_pct": (-rn / R_NOM - 1) * 100,
        "neg_nonlin_pct": nln * 100,
        "neg_offset_na": i0n * 1e9,
        "r_pos_kohm": rp / 1e3,
        "pos_err_pct": (rp / R_NOM - 1) * 100,
        "pos_nonlin_pct": nlp * 100,
    }


def figures_ac(run_dir):
    pm_neg, r_net = worst_margin(run_dir, "neg")
    pm_pos, _ = worst_margin(run_dir, "pos")
    t, v = read_columns(os.path.join(run_dir, "step.txt"), 2)
    settle, over = step_response(t, v)
    return {
        "neg_pm_deg": pm_neg,
        "neg_net_kohm": r_net / 1e3,
        "pos_pm_deg": pm_pos,
        "step_settle_us": settle * 1e6,
        "step_over_pct": over * 100,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["ac"]:
        return post.run("neg_ac", figures_ac)
    if argv:
        print(f"neg post: unknown argument {argv}", file=sys.stderr)
        return 2
    return post.run("neg", figures)


if __name__ == "__main__":
    sys.exit(main())
