# ============================================================================
# test_trim_post.py          tests of the trim and core_dc posts
# ============================================================================
"""Tests of the trim and core_dc post scripts' figures on synthetic bench output."""
import numpy as np
import pytest

from meas import core_dc, trim
from meas.fit import MeasureError


def stair(path, r, n=9, rs=1e3):
    vs = np.linspace(-0.2, 0.2, n)
    i = vs / (r + 2 * rs)
    v = vs - 2 * rs * i
    with open(path, "w") as f:
        for k, (a, b) in enumerate(zip(v, i)):
            f.write(f"{k} {a} {k} {b}\n")


def test_trim_fits_pins(tmp_path):
    stair(tmp_path / "stair.txt", 200e3)
    f = trim.figures(tmp_path)
    assert f["r_kohm"] == pytest.approx(200.0, rel=1e-6)
    stair(tmp_path / "stair.txt", 100e3)
    assert trim.figures(tmp_path)["r_kohm"] == pytest.approx(100.0, rel=1e-6)


def test_trim_needs_nine_steps(tmp_path):
    stair(tmp_path / "stair.txt", 200e3, n=8)
    with pytest.raises(MeasureError):
        trim.figures(tmp_path)
    with pytest.raises(MeasureError):
        trim.figures(tmp_path / "nowhere")


def test_trim_stale_step_fails(tmp_path):
    # a failed .meas keeps the previous step's value: the repeated point must fail, not fit
    stair(tmp_path / "stair.txt", 200e3)
    rows = (tmp_path / "stair.txt").read_text().splitlines()
    rows[5] = rows[4].replace("4 ", "5 ", 1)
    (tmp_path / "stair.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        trim.figures(tmp_path)
    stair(tmp_path / "stair.txt", 200e3)
    rows = (tmp_path / "stair.txt").read_text().splitlines()
    (tmp_path / "stair.txt").write_text("\n".join(reversed(rows)) + "\n")   # swapped order
    with pytest.raises(MeasureError):
        trim.figures(tmp_path)


def test_core_dc_figures(tmp_path):
    sat = """ device m.xdut.a m.xdut.b m.xdut.x7.m\n vds 0.3 0.2 0.0\n vdsat 0.1 0.12 0.05\n"""
    for name in ("sat_0.txt", "sat_p200.txt", "sat_m200.txt"):
        (tmp_path / name).write_text(sat)
    # an extracted far_core: X7 is a dummy (drain and source one net), left out of the margins
    (tmp_path / "cells.spice").write_text(".subckt far_core XG YG\nX7 VSS VSS VSS VSS "
                                          "sky130_fd_pr__nfet_01v8_lvt w=1 l=5\n.ends\n")
    v = np.linspace(-0.3, 0.3, 61)
    i = v / 200e3 * (1 + 0.01 * (v / 0.3) ** 2)
    s = 0.2 + 0.1 * v ** 2
    with open(tmp_path / "diff.txt", "w") as f:
        for a, b, c in zip(v, i, s):
            f.write(f"0 {a} 0 {b} 0 {c}\n")
    vse = v[np.abs(v) <= 0.2]
    with open(tmp_path / "se.txt", "w") as f:
        for a in vse:
            f.write(f"0 {a} 0 {a / 198e3} 0 {0.15 + a / 4}\n")
    out = core_dc.figures(tmp_path)
    assert out["se_r_kohm"] == pytest.approx(198.0, rel=1e-6)
    assert out["nonlin300_pct"] > out["nonlin_pct"] > 0
    assert out["s_se_min_mv"] == pytest.approx(100.0, rel=1e-6)
    assert out["sat_min_mv"] == pytest.approx(80.0, rel=1e-6)
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        core_dc.figures(tmp_path)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "se.txt").unlink()
    with pytest.raises(MeasureError):
        core_dc.figures(tmp_path)
