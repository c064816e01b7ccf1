# ============================================================================
# core_dc.py                 post script of the core_dc bench
# ============================================================================
"""Line fits of the sweeps benches/core_dc.sp wrote in $SIGNOFF_DIR, and the least saturation margin.

diff.txt: V(X)-V(Y), I(X), V(S) over +-300 mV at 0.9 V common mode; se.txt: the same with Y at 0.9 V and
X over 0.7-1.1 V; sat_0.txt, sat_p200.txt, sat_m200.txt: the operating points at v = 0 and +-200 mV.
"""
import os
import sys

import numpy as np

from meas import post
from meas.fit import MeasureError, line_fit, read_columns
from meas.satmargin import extracted_exclusions, worst


def figures(run_dir):
    v, i, s = read_columns(os.path.join(run_dir, "diff.txt"), 3)
    r, i0, nl = line_fit(v, i, span=0.2)
    _, _, nl300 = line_fit(v, i, span=0.3)
    vse, ise, sse = read_columns(os.path.join(run_dir, "se.txt"), 3)
    rse, _, nlse = line_fit(vse, ise, span=0.2)
    out = {
        "r_kohm": r / 1e3,
        "offset_na": i0 * 1e9,
        "nonlin_pct": nl * 100,
        "nonlin300_pct": nl300 * 100,
        "se_r_kohm": rse / 1e3,
        "se_nonlin_pct": nlse * 100,
        "s_se_min_mv": float(np.min(sse)) * 1e3,
    }
    # on an extracted core the netlist names the dummies and series units that stay out
    try:
        cells = open(os.path.join(run_dir, "cells.spice")).read()
    except OSError as e:
        raise MeasureError(f"cells.spice: {e}") from e
    skip = extracted_exclusions(cells)
    m, dev, path = worst([os.path.join(run_dir, f) for f in ("sat_0.txt", "sat_p200.txt", "sat_m200.txt")],
                         exclude=skip)
    print(f"# least saturation margin: {dev} in {os.path.basename(path)}")
    out["sat_min_mv"] = m * 1e3
    return out


def main():
    return post.run("core_dc", figures)


if __name__ == "__main__":
    sys.exit(main())
