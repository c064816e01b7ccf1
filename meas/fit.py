# ============================================================================
# fit.py                     straight-line fits of a resistor
# ============================================================================
"""Straight-line fits of a resistor's current against the voltage across it.

R is the best-fit slope of I against V = V(X) - V(Y) taken at the pins, so a source impedance in
series with the pins stays out of it (design review R8). Linearity is the largest deviation from that
line as a share of full-scale current (the largest |I| over the span).
"""
import math

import numpy as np


class MeasureError(ValueError):
    """Raised when the data can't give the figure: a figure is never made up from too little data."""


def _clean(v, i, name="data"):
    v = np.asarray(v, dtype=float).ravel()
    i = np.asarray(i, dtype=float).ravel()
    if v.size != i.size:
        raise MeasureError(f"{name}: {v.size} voltages against {i.size} currents")
    if v.size < 3:
        raise MeasureError(f"{name}: {v.size} points; a line fit needs at least 3")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError(f"{name}: a value is not finite")
    if np.ptp(v) <= 0:
        raise MeasureError(f"{name}: the voltage does not move")
    return v, i


def line_fit(v, i, span=None):
    """Least-squares line I = G*V + I0 over |V| <= span (all points if span is None).

    Returns (resistance in ohm, offset current in A, largest deviation as a fraction of full scale).
    """
    v, i = _clean(v, i)
    if span is not None:
        keep = np.abs(v) <= span * (1 + 1e-6)
        v, i = _clean(v[keep], i[keep], f"span {span} V")
        if np.max(np.abs(v)) < 0.9 * span:
            raise MeasureError(f"span {span} V: the data reach only {np.max(np.abs(v)):.3f} V")
    g, i0 = np.polyfit(v, i, 1)
    if g == 0 or not math.isfinite(g):
        raise MeasureError("zero or infinite slope")
    dev = i - (g * v + i0)
    fs = np.max(np.abs(i))
    if fs <= 0:
        raise MeasureError("no current")
    return 1.0 / g, i0, float(np.max(np.abs(dev)) / fs)


def read_columns(path, ncols):
    """Read an ngspice wrdata file: rows of (x, y) pairs; returns the y columns as arrays.

    wrdata writes each vector as a pair of columns (scale, value). A missing file, a short row or a
    non-number fails.
    """
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: {e}") from e
    if not rows:
        raise MeasureError(f"{path}: empty")
    out = []
    for n, r in enumerate(rows):
        if len(r) != 2 * ncols:
            raise MeasureError(f"{path}:{n + 1}: {len(r)} columns, expected {2 * ncols}")
        try:
            out.append([float(x) for x in r[1::2]])
        except ValueError as e:
            raise MeasureError(f"{path}:{n + 1}: {e}") from e
    a = np.array(out)
    return [a[:, k] for k in range(ncols)]
