# ============================================================================
# core_ac.py                 post script of the core_ac bench
# ============================================================================
"""Bandwidth and phase margin from the admittance sweeps of benches/core_ac.sp.

Each y_*.txt holds (f, Re Y, Im Y) rows from ngspice's wrdata of a complex vector. For each bias:
y_dev_db is the largest |20 log10(|Y(f)| / |Y(f0)|)| for f <= 200 kHz, f0 the lowest frequency; pm_deg is
90 + the phase of Y (deg) at the frequency where |Y| = 2 pi f C with C = 1 pF. The worst bias counts.
"""
import math
import os
import sys

import numpy as np

from meas import post
from meas.fit import MeasureError

C_LOAD = 1e-12
F_BAND = 200e3
BIASES = ("y_0.txt", "y_p150.txt", "y_m150.txt")


def read_complex(path):
    try:
        rows = [ln.split() for ln in open(path) if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: {e}") from e
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} rows")
    try:
        a = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise MeasureError(f"{path}: {e}") from e
    if a.shape[1] != 3:
        raise MeasureError(f"{path}: {a.shape[1]} columns, expected f, re, im")
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def band_dev_db(f, y, f_band=F_BAND):
    if f[0] > f_band / 100 or f[-1] < f_band:
        raise MeasureError("the sweep does not cover the band")
    mag = np.abs(y)
    if mag[0] <= 0:
        raise MeasureError("no admittance at the lowest frequency")
    m = f <= f_band
    return float(np.max(np.abs(20 * np.log10(mag[m] / mag[0]))))


def f_1db(f, y):
    dev = np.abs(20 * np.log10(np.abs(y) / np.abs(y[0])))
    over = np.nonzero(dev > 1.0)[0]
    if over.size == 0:
        return float(f[-1])
    k = over[0]
    return float(f[k - 1] + (f[k] - f[k - 1]) * (1.0 - dev[k - 1]) / (dev[k] - dev[k - 1]))


def phase_margin(f, y, c=C_LOAD):
    """90 + phase(Y) in degrees where |Y| crosses 2 pi f C (log interpolation)."""
    d = np.log(np.abs(y)) - np.log(2 * math.pi * f * c)
    cross = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if cross.size == 0:
        raise MeasureError("|Y| never meets 2 pi f C in the sweep")
    k = cross[0]
    t = d[k] / (d[k] - d[k + 1])
    ph = np.unwrap(np.angle(y))
    return 90.0 + math.degrees(ph[k] + t * (ph[k + 1] - ph[k]))


def figures(run_dir):
    devs, pms, f1s = [], [], []
    for name in BIASES:
        f, y = read_complex(os.path.join(run_dir, name))
        devs.append(band_dev_db(f, y))
        pms.append(phase_margin(f, y))
        f1s.append(f_1db(f, y))
    return {"y_dev_db": max(devs), "pm_deg": min(pms), "f1db_khz": min(f1s) / 1e3}


def main():
    return post.run("core_ac", figures)


if __name__ == "__main__":
    sys.exit(main())
