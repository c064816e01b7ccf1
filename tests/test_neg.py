# ============================================================================
# test_neg.py                meas/neg.py on synthetic bench output
# ============================================================================
import math

import numpy as np
import pytest

from meas import neg
from meas.core_ac import phase_margin
from meas.fit import MeasureError

F = np.logspace(2, 8, 121)


# ---- writers of the deck's files ---------------------------------------------------
def stair(path, r, n=9, rs=1e3):
    vs = np.linspace(-0.2, 0.2, n)
    i = vs / (r + 2 * rs)
    v = vs - 2 * rs * i
    with open(path, "w") as f:
        for k, (a, b) in enumerate(zip(v, i)):
            f.write(f"{k} {a} {k} {b}\n")


def admittance(path, y):
    with open(path, "w") as f:
        for fr, v in zip(F, y):
            f.write(f"{fr} {v.real} {v.imag}\n")


def net(fp=2e6, g_par=1 / 133e3, g=5e-6):
    """A -200 kOhm one-pole block beside 133 kOhm."""
    return g_par - g / (1 + 1j * F / fp)


def step(path, tau=0.3e-6, dv=0.1, zeta=None, t_end=5e-6):
    t = np.linspace(0, t_end, 2501)
    x = np.clip(t - neg.T_STEP, 0, None)
    if zeta is None:
        r = 1 - np.exp(-x / tau)
    else:
        wn = 1 / tau
        wd = wn * math.sqrt(1 - zeta ** 2)
        r = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    v = 0.9 + dv * r
    with open(path, "w") as f:
        for a, b in zip(t, v):
            f.write(f"{a} {a} {a} {b}\n")


def bench(tmp_path, r_neg=-200e3, r_pos=200e3, slow=None):
    stair(tmp_path / "neg_stair.txt", r_neg)
    stair(tmp_path / "pos_stair.txt", r_pos)
    for tag in neg.BIASES:
        admittance(tmp_path / f"neg_y_{tag}.txt", net(fp=slow if tag == "p150" and slow else 2e6))
        admittance(tmp_path / f"pos_y_{tag}.txt", 5e-6 / (1 + 1j * F / 2e6))
    step(tmp_path / "step.txt")


# ---- known answers ----------------------------------------------------------------
def test_negative_resistor_known_answer(tmp_path):
    bench(tmp_path)
    f = neg.figures(tmp_path)
    assert f["r_neg_kohm"] == pytest.approx(-200.0, rel=1e-6)
    assert f["neg_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["r_pos_kohm"] == pytest.approx(200.0, rel=1e-6)
    assert f["pos_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert neg.figures_ac(tmp_path)["neg_net_kohm"] == pytest.approx(1 / (1 / 133e3 - 5e-6) / 1e3, rel=1e-3)
    # half the resistance reads -50 %
    bench(tmp_path, r_neg=-100e3, r_pos=400e3)
    f = neg.figures(tmp_path)
    assert f["neg_err_pct"] == pytest.approx(-50.0, rel=1e-6)
    assert f["pos_err_pct"] == pytest.approx(100.0, rel=1e-6)


def test_sign_is_kept(tmp_path):
    # a mode that never reversed gives +200 kOhm: its error is -200 %, not 0
    bench(tmp_path, r_neg=200e3, r_pos=-200e3)
    f = neg.figures(tmp_path)
    assert f["r_neg_kohm"] == pytest.approx(200.0, rel=1e-6)
    assert f["neg_err_pct"] == pytest.approx(-200.0, rel=1e-6)
    assert f["pos_err_pct"] == pytest.approx(-200.0, rel=1e-6)


def test_short_is_measured(tmp_path):
    # a crossed gate left on in the positive mode shorts X to Y: 400 Ohm is a figure, -99.8 %;
    # 82 Ohm (ff_1v98_0C) rises under 2 mV a step and is still a figure
    bench(tmp_path, r_pos=400.0)
    f = neg.figures(tmp_path)
    assert f["r_pos_kohm"] == pytest.approx(0.4, rel=1e-6)
    assert f["pos_err_pct"] == pytest.approx(-99.8, rel=1e-6)
    bench(tmp_path, r_pos=82.0)
    assert neg.figures(tmp_path)["r_pos_kohm"] == pytest.approx(0.082, rel=1e-6)


def test_margin_is_worst_bias_both_orders(tmp_path):
    bench(tmp_path, slow=0.3e6)
    a = neg.figures_ac(tmp_path)["neg_pm_deg"]
    assert a == pytest.approx(phase_margin(F, net(fp=0.3e6)))
    assert a < phase_margin(F, net(fp=2e6))
    # the slow block on the other bias
    admittance(tmp_path / "neg_y_p150.txt", net())
    admittance(tmp_path / "neg_y_m150.txt", net(fp=0.3e6))
    assert neg.figures_ac(tmp_path)["neg_pm_deg"] == pytest.approx(a)


def test_step_known_answers(tmp_path):
    # first order: 2 % band at tau ln 50, no overshoot
    bench(tmp_path)
    f = neg.figures_ac(tmp_path)
    assert f["step_settle_us"] == pytest.approx(0.3 * math.log(50), rel=0.02)
    assert f["step_over_pct"] == pytest.approx(0.0, abs=1e-3)
    # second order, zeta 0.5: 16.3 % overshoot, both signs of step
    for dv in (0.1, -0.1):
        step(tmp_path / "step.txt", tau=0.2e-6, dv=dv, zeta=0.5)
        f = neg.figures_ac(tmp_path)
        assert f["step_over_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.02)


# ---- inputs that must fail ---------------------------------------------------------
def test_missing_or_garbled_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "pos_y_m150.txt").unlink()
    with pytest.raises(MeasureError):
        neg.figures_ac(tmp_path)
    bench(tmp_path)
    (tmp_path / "neg_stair.txt").write_text("0 -0.2 0 1e-6\n1 nan 1 2e-6\n")
    with pytest.raises(MeasureError):
        neg.figures(tmp_path)
    bench(tmp_path)
    stair(tmp_path / "neg_stair.txt", -200e3, n=8)
    with pytest.raises(MeasureError):
        neg.figures(tmp_path)
    with pytest.raises(MeasureError):
        neg.figures(tmp_path / "nowhere")


def test_stale_step_fails(tmp_path):
    # a failed .meas keeps the previous step's value
    bench(tmp_path)
    rows = (tmp_path / "pos_stair.txt").read_text().splitlines()
    rows[5] = rows[4].replace("4 ", "5 ", 1)
    (tmp_path / "pos_stair.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        neg.figures(tmp_path)


def test_unsettled_step_fails(tmp_path):
    bench(tmp_path)
    step(tmp_path / "step.txt", tau=3e-6)
    with pytest.raises(MeasureError):
        neg.figures_ac(tmp_path)
    step(tmp_path / "step.txt", dv=1e-3)
    with pytest.raises(MeasureError):
        neg.figures_ac(tmp_path)


def test_post_picks_its_bench(tmp_path, monkeypatch, capsys):
    bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert neg.main([]) == 0
    out = capsys.readouterr().out
    assert "neg_err_pct" in out and "neg_pm_deg" not in out
    assert neg.main(["ac"]) == 0
    out = capsys.readouterr().out
    assert "neg_pm_deg" in out and "neg_err_pct" not in out
    assert neg.main(["stair", "x"]) == 2
