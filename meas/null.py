# ============================================================================
# null.py                    figures of the offset null DAC bench
# ============================================================================
"""Reads what benches/null.sp wrote in $SIGNOFF_DIR and prints the null DAC's figures.

I_null is the floating current, in at XO and out at YO: (I(YO out) + I(XO in))/2 = (iy - ix)/2 with the
ammeters' currents ix, iy (positive out of the block). u is the mean step, (I_null(0) - I_null(63))/63.
"""
import os
import sys

import numpy as np

from meas import post
from meas.fit import MeasureError, read_columns

CODES = 64
ROUT_POINTS = 18
SENTINEL = 1e29

# scalars.txt, by index
(IDD, IBN, IY32, IY32_DUMP, IXY0_LO, IXY63_LO, IXY0_HI, IXY63_HI, IR_LO, IR_HI, T_UP, T_DOWN, T_END,
 LOAD31, LOAD32) = range(15)


def _measured(a, name):
    a = np.asarray(a, dtype=float)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: a value is not finite")
    if np.any(np.abs(a) >= SENTINEL):
        raise MeasureError(f"{name}: a value was not measured")
    return a


def code_figures(ix, iy):
    """Unit step, range, steps in units and mid-code currents from the 64-code sweep."""
    ix = _measured(ix, "code sweep")
    iy = _measured(iy, "code sweep")
    if ix.size != CODES or iy.size != CODES:
        raise MeasureError(f"code sweep: {ix.size} and {iy.size} codes, expected {CODES}")
    inull = (iy - ix) / 2
    u = (inull[0] - inull[-1]) / (CODES - 1)
    if u <= 0:
        raise MeasureError(f"code sweep: I_null does not fall from code 0 to 63 (u = {u:.3g} A)")
    steps = inull[:-1] - inull[1:]
    return {
        "u_na": u * 1e9,
        "inull_max_na": inull[0] * 1e9,
        "inull_min_na": inull[-1] * 1e9,
        "step_min_lsb": float(np.min(steps)) / u,
        "step_max_lsb": float(np.max(steps)) / u,
        "mid31_lsb": inull[31] / u,
        "mid32_lsb": inull[32] / u,
    }


def rout_figure(y):
    """Least output resistance from the 1 Hz output admittances |Y| of every point."""
    y = _measured(y, "output resistance")
    if y.size != ROUT_POINTS:
        raise MeasureError(f"output resistance: {y.size} points, expected {ROUT_POINTS}")
    if np.any(y <= 0):
        raise MeasureError("output resistance: a zero admittance")
    return float(np.min(1.0 / y)) / 1e9


def settle_time(t, i, t_edge, t_next, tol):
    """Time after t_edge until i stays within tol of its final value (the mean of the last 0.5 us
    before t_next). Returns (settling time, final value)."""
    win = (t > t_edge) & (t <= t_next)
    fin = (t >= t_next - 0.5e-6) & (t <= t_next)
    if np.count_nonzero(win) < 10 or np.count_nonzero(fin) < 3:
        raise MeasureError(f"transient: too few points after the edge at {t_edge * 1e6:.3g} us")
    final = float(np.mean(i[fin]))
    tw = t[win]
    out = np.abs(i[win] - final) > tol
    if not np.any(out):
        return 0.0, final
    last = int(np.nonzero(out)[0][-1])
    if last + 1 >= tw.size:
        return t_next - t_edge, final
    return float(tw[last + 1] - t_edge), final


def settle_figure(t, i, t_up, t_down, t_end, dc31, dc32, u):
    """Worst settling to u/4 of the two MSB edges. Each window must end at the load current that the
    operating point gives for its code, so an edge that did not happen can't pass."""
    t = _measured(t, "transient")
    i = _measured(i, "transient")
    if t.size != i.size or t.size < 20 or np.any(np.diff(t) <= 0):
        raise MeasureError("transient: time is not a rising sequence of the current's length")
    if not 0 < t_up < t_down < t_end <= t[-1] * (1 + 1e-9):
        raise MeasureError("transient: edge times outside the run")
    if u <= 0:
        raise MeasureError("transient: no unit step to judge by")
    s1, f32 = settle_time(t, i, t_up, t_down, u / 4)
    s2, f31 = settle_time(t, i, t_down, t_end, u / 4)
    for f, dc, code in ((f32, dc32, 32), (f31, dc31, 31)):
        if abs(f - dc) > u / 4:
            raise MeasureError(f"transient: code {code} ends {(f - dc) * 1e9:.3g} nA from its operating point")
    return max(s1, s2) * 1e6


def figures(run_dir):
    ix, iy = read_columns(os.path.join(run_dir, "codes.txt"), 2)
    out = code_figures(ix, iy)
    print(f"# common-mode current sunk from each output at code 32: {-(ix[32] + iy[32]) / 2 * 1e9:.4g} nA")
    (ro,) = read_columns(os.path.join(run_dir, "rout.txt"), 1)
    out["rout_min_gohm"] = rout_figure(ro)
    (sc,) = read_columns(os.path.join(run_dir, "scalars.txt"), 1)
    sc = _measured(sc, "scalars")
    if sc.size != LOAD32 + 1:
        raise MeasureError(f"scalars: {sc.size} values, expected {LOAD32 + 1}")
    out["idd_ua"] = (sc[IDD] + sc[IBN]) * 1e6
    out["ibn_na"] = sc[IBN] * 1e9
    out["yo32_dump_lsb"] = sc[IY32_DUMP] / (out["u_na"] * 1e-9)
    print(f"# YO at code 32 moves by {(sc[IY32_DUMP] - sc[IY32]) * 1e9:.3g} nA when XO goes from 0.9 V to VDD")
    u_lo = (sc[IXY0_LO] - sc[IXY63_LO]) / 2 / (CODES - 1)
    u_hi = (sc[IXY0_HI] - sc[IXY63_HI]) / 2 / (CODES - 1)
    if u_lo <= 0 or sc[IR_LO] <= 0:
        raise MeasureError("IBIAS scaling: no step at the low bias")
    out["u_scale"] = (u_hi / u_lo) / (sc[IR_HI] / sc[IR_LO])
    t, i = read_columns(os.path.join(run_dir, "tran.txt"), 2)
    out["settle_us"] = settle_figure(t, i, sc[T_UP], sc[T_DOWN], sc[T_END], sc[LOAD31], sc[LOAD32],
                                     out["u_na"] * 1e-9)
    return out


def main():
    return post.run("null", figures)


if __name__ == "__main__":
    sys.exit(main())
