# ============================================================================
# test_lever_table.py        the lever table's budgets, scalings and nodes
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lever_table as lt  # noqa: E402

DEVICES = """# device group model w l mult sigma_vt_mv bend_pct xy_pct cgg_ff
xdut.xcp.xnxb cpass_copy m 1 5 1 2.0 0.3 0.4 10
xdut.xcp.xmpp1 cpass_mirror m 4 2 1 1.0 0.0 0.3 20
"""


def write(tmp_path, text):
    p = tmp_path / "devices.txt"
    p.write_text(text)
    return p


def test_devices_read_and_budget(tmp_path):
    devs = lt.read_devices(write(tmp_path, DEVICES))
    assert [d.path for d in devs] == ["xdut.xcp.xnxb", "xdut.xcp.xmpp1"]
    assert devs[1].cgg == pytest.approx(20e-15)
    assert lt.group_budget(devs, "xy") == [("cpass_copy", pytest.approx(0.4)),
                                          ("cpass_mirror", pytest.approx(0.3))]
    # unequal values in the other order: still largest first
    devs2 = list(reversed(devs))
    assert lt.group_budget(devs2, "xy")[0][0] == "cpass_copy"


def test_devices_garbled_or_missing(tmp_path):
    with pytest.raises(lt.LeverError):
        lt.read_devices(write(tmp_path, DEVICES.replace(" 0.4 10", " 0.4")))
    with pytest.raises(lt.LeverError):
        lt.read_devices(write(tmp_path, DEVICES.replace("0.4 10", "x 10")))
    with pytest.raises(lt.LeverError):
        lt.read_devices(write(tmp_path, "# nothing\n"))
    with pytest.raises(lt.LeverError):
        lt.read_devices(tmp_path / "none.txt")


def test_lever_scales_by_area(tmp_path):
    devs = lt.read_devices(write(tmp_path, DEVICES))
    # the copy at 4x area: its 0.4 falls to 0.2; X/Y RSS from 0.5 to sqrt(0.2^2 + 0.3^2)
    bend, xy = lt.lever_scales(devs, lt.Lever("t", "t", r"xnxb$", 4))
    assert xy == pytest.approx(np.hypot(0.2, 0.3) / 0.5)
    assert bend == pytest.approx(0.5)
    with pytest.raises(lt.LeverError):
        lt.lever_scales(devs, lt.Lever("t", "t", r"nothing$", 4))


def test_scaled_draws_keep_means():
    rng = np.random.default_rng(1)
    draws = []
    for _ in range(200):
        p = {f"pc_{s}{j}_c{k}": 1.0 + 0.01 * rng.standard_normal() for s in "xy" for j in range(3)
             for k in range(4)}
        p["th_plus"], p["th_minus"] = 5e-9 + 2e-8 * rng.standard_normal(), -3e-9
        draws.append(p)
    out = lt.scaled(draws, xy=0.5, bend=0.0, cmp=2.0)
    d0 = np.array([p["pc_x1_c1"] - p["pc_y1_c1"] for p in draws])
    d1 = np.array([p["pc_x1_c1"] - p["pc_y1_c1"] for p in out])
    assert d1.std() == pytest.approx(0.5 * d0.std()) and d1.mean() == pytest.approx(d0.mean())
    m0 = np.array([p["pc_x1_c1"] + p["pc_y1_c1"] for p in draws])
    m1 = np.array([p["pc_x1_c1"] + p["pc_y1_c1"] for p in out])
    assert np.allclose(m0, m1)
    assert np.ptp([p["pc_y2_c3"] for p in out]) == pytest.approx(0, abs=1e-12)
    t0 = np.array([p["th_plus"] for p in draws])
    t1 = np.array([p["th_plus"] for p in out])
    assert t1.std() == pytest.approx(2 * t0.std()) and t1.mean() == pytest.approx(t0.mean())
    assert draws[0]["pc_x1_c1"] != out[0]["pc_x1_c1"]       # the draws themselves untouched


CELLS = """.subckt top A B VDD VSS
XS A B N1 VDD VSS sub
XM1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top
.subckt sub P Q R VDD VSS
XM2 R INNER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 INNER Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends sub
"""


def test_gate_nodes_follow_the_extraction_names(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(CELLS)
    g = lt.gate_nodes(lt.cell_lines([p]), top="top")
    assert g == {"xdut.xm1": "a", "xdut.xs.xm2": "xs_inner", "xdut.xs.xm3": "b"}


def test_added_caps_by_node(tmp_path):
    devs = lt.read_devices(write(tmp_path, DEVICES))
    gates = {"xdut.xcp.xnxb": "gob", "xdut.xcp.xmpp1": "xcp_pp"}
    nodes = {"gob": "gob", "xcp_pp": "xcp_pp"}
    caps = lt.added_caps(devs, gates, nodes, lt.Lever("t", "t", r"xdut\.xcp\.x", 4))
    assert caps == {"gob": pytest.approx(30e-15), "xcp_pp": pytest.approx(60e-15)}
    with pytest.raises(lt.LeverError):
        lt.added_caps(devs, gates, {"gob": "gob"}, lt.Lever("t", "t", r"xmpp", 2))


# ---- temp_drift's reading of a sweep -------------------------------------------
import temp_drift as td  # noqa: E402


def test_drift_sweep_read(tmp_path):
    v = np.linspace(-0.2, 0.2, td.POINTS)
    p = tmp_path / "drift_0.txt"
    # wrdata's rows: the sweep variable before each vector
    p.write_text("".join(f"{a:.6e} {a:.6e} {a:.6e} {a / 190e3:.6e}\n" for a in v))
    r, nl = td.r_of(p)
    assert r == pytest.approx(190e3, rel=1e-5) and nl < 1e-5
    p.write_text("".join(f"{a:.6e} {a:.6e} {a:.6e} {a / 190e3:.6e}\n" for a in v[:-1]))
    with pytest.raises(td.DriftError):
        td.r_of(p)
    p.write_text("0.1 x\n")
    with pytest.raises(Exception):
        td.r_of(p)
