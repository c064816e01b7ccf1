# ============================================================================
# test_model_err.py          model_err, model_dac, model_bend, model_yield
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import bend  # noqa: E402
import dac_step  # noqa: E402
import err  # noqa: E402
import model_yield as my  # noqa: E402
from meas.fit import MeasureError  # noqa: E402
from model import far_model as fm  # noqa: E402
from test_model import LSB, U_NULL, ideal_blocks, ideal_null, nominal_dac  # noqa: E402


# ---- rows and parameters -----------------------------------------------------

def test_tagged_rows():
    text = "nrow -1 = -3.9e-07 3.9e-07\nnoise\nnrow 5 = 2e-07 -2e-07\n"
    assert err.tagged_rows(text, "nrow", 2) == {-1: (-3.9e-07, 3.9e-07), 5: (2e-07, -2e-07)}
    assert err.tagged_rows("off 8 1e-9 -2e-9\n", "off", 2) == {8: (1e-9, -2e-9)}
    for bad in ("nrow 1 = 1e-9\n", "nrow 1 = 1e-9 x\n", "nrow 1 = 1 2\nnrow 1 = 1 2\n"):
        with pytest.raises(MeasureError):
            err.tagged_rows(bad, "nrow", 2)
    with pytest.raises(MeasureError, match=r"\[3\]"):
        err.need_rows({1: (0, 0)}, [1, 3], "nrow")


def test_params_round_trip(tmp_path):
    b = ideal_blocks(offset=20e-9, th=3e-9)
    p = err.block_params(b)
    err.write_params(tmp_path / "blocks.txt", p)
    back = err.blocks_from(err.read_params(tmp_path / "blocks.txt"))
    t1, t2 = fm.emulate_trim(back), fm.emulate_trim(b)
    assert (t1.null_code, t1.code) == (t2.null_code, t2.code) and t1.r == pytest.approx(t2.r, rel=1e-9)
    del p["null_w3_y"]
    with pytest.raises(fm.ModelError, match="null_w3_y"):
        err.blocks_from(p)


def test_params_file_garbled(tmp_path):
    f = tmp_path / "blocks.txt"
    for text in ("sq_d0 1e-3 2\n", "sq_d0 x\n", "sq_d0 nan\n", "sq_d0 1\nsq_d0 2\n"):
        f.write_text(text)
        with pytest.raises(fm.ModelError):
            err.read_params(f)
    with pytest.raises(OSError):
        err.read_params(tmp_path / "none.txt")


# ---- figures -----------------------------------------------------------------

def test_null_figures():
    f = err.null_figures(ideal_null())
    assert f["null_u_na"] == pytest.approx(12.5)
    assert f["null_step_min_lsb"] == pytest.approx(1) and f["null_inl_lsb"] == pytest.approx(0, abs=1e-9)
    # bit 5 one unit short: the step 31 -> 32 is 0 u
    rows = {-1: (31.5 * U_NULL,) * 2}
    rows.update({k: ((31.5 - 2 ** k + (k == 5)) * U_NULL,) * 2 for k in range(6)})
    f = err.null_figures(fm.fit_null(rows))
    assert f["null_step_min_lsb"] == pytest.approx(0, abs=0.05)


def test_residual_after_the_null():
    codes = (0, 8, 32, 56, 63)
    off_x = {c: 50e-9 + c * 1e-9 for c in codes}
    off_y = {c: 50e-9 for c in codes}
    f = err.residual_figures(off_x, off_y, ideal_null(), 0.0)
    assert f["null_code"] == 35
    assert f["resid_y_c32_na"] == pytest.approx(6.25)
    assert f["resid_c8_na"] == pytest.approx(14.25)
    assert f["resid_c56_na"] == pytest.approx(62.25)
    assert f["resid_max_na"] == pytest.approx(69.25)
    # a negative offset takes the null the other way
    f = err.residual_figures({c: -50e-9 for c in codes}, {c: -50e-9 for c in codes}, ideal_null(), 0.0)
    assert f["null_code"] == 27 and f["resid_c32_na"] == pytest.approx(6.25)


def test_offset_slope():
    assert err.offset_slope({0: 0.0, 8: 8e-9, 63: 63e-9}) == pytest.approx(1e-9)
    assert err.offset_slope({0: 0.0, 63: -63e-9}) == pytest.approx(-1e-9)


def test_model_dac_steps_catch_a_slip():
    good = dac_step.step_figures(nominal_dac())
    slip = dac_step.step_figures(nominal_dac(bit5_units=31))
    assert good["step_min_na"] == pytest.approx(LSB * 1e9)
    assert slip["step_min_na"] == pytest.approx(0, abs=1e-6)
    assert good["r31_32_pct"] == pytest.approx(100 * (math.sqrt(69.5 / 70.5) - 1), rel=1e-9)
    assert slip["r31_32_pct"] == pytest.approx(0, abs=1e-9)


# ---- the bend's budget -------------------------------------------------------

def test_even_term():
    v = np.linspace(-0.2, 0.2, 11)
    i = v / 200e3 + 0.01e-6 * (v / 0.2) ** 2
    # 10 nA at the ends on 1.01 uA full scale
    assert bend.even_term(v, i) == pytest.approx(0.01 / 1.01, rel=1e-9)
    assert bend.even_term(v, v / 200e3 - 0.01e-6 * (v / 0.2) ** 2) == pytest.approx(-0.01 / 1.01, rel=1e-9)


def test_budget_ranks_in_either_order():
    a = bend.budget({"avg_mirror": [0.003, -0.004], "avg_tail": [0.002]})
    b = bend.budget({"avg_tail": [0.002], "avg_mirror": [-0.004, 0.003]})
    assert a == b and a[0] == ("avg_mirror", pytest.approx(0.005))


def test_sources_and_kit_sigma(tmp_path):
    assert bend.source_of("far_fgavg", "xmpda") == "avg_mirror"
    assert bend.source_of("far_fgavg", "xmc1a") == "avg_tail"
    assert bend.source_of("far_squarer", "xmsa1") == "squarer_pair"
    with pytest.raises(bend.BenchError):
        bend.source_of("far_other", "xm1")
    g = tmp_path / "global.spice"
    g.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    h = tmp_path / "header.spice"
    h.write_text(f".include {g}\n")
    assert bend.kit_sigma(str(h)) == {"sky130_fd_pr__nfet_01v8": pytest.approx(3.356e-3)}
    h.write_text("* nothing\n")
    with pytest.raises(bend.BenchError):
        bend.kit_sigma(str(h))


def test_devices_walk_the_hierarchy():
    cells = {"far_core": ".subckt far_core A B\nXS A B far_sub\nXN A A B B sky130_fd_pr__nfet_01v8 w=2 l=4\n.ends",
             "far_sub": ".subckt far_sub A B\nXM1 A B B B sky130_fd_pr__pfet_01v8 w=1 l=8 m=2\n.ends"}
    d = bend.devices(cells)
    assert [x[0] for x in d] == ["xdut.xs.xm1", "xdut.xn"]
    assert d[0][4:] == (1.0, 8.0, 2.0) and d[1][1] == "far_core"


# ---- the yield tool ----------------------------------------------------------

def test_wilson_and_binomial():
    lo, hi = my.wilson(28, 30)
    assert lo == pytest.approx(0.787, abs=0.002) and hi == pytest.approx(0.982, abs=0.002)
    assert my.binom_cdf(30, 30, 0.9) == pytest.approx(1.0)
    assert my.binom_cdf(28, 30, 0.9) == pytest.approx(1 - 0.9 ** 30 - 30 * 0.1 * 0.9 ** 29, rel=1e-12)
    with pytest.raises(my.YieldError):
        my.wilson(31, 30)


def test_draws_keep_each_block_and_the_seed():
    rng = np.random.default_rng(1)
    base = err.block_params(ideal_blocks())
    samples = []
    for _ in range(40):
        p = dict(base)
        p["th_plus"] = rng.normal(0, 10e-9)
        p["th_minus"] = p["th_plus"] * 0.5
        samples.append(p)
    d1 = my.draw(samples, 4000, 7)
    d2 = my.draw(samples, 4000, 7)
    assert d1[123] == d2[123]
    tp = np.array([d["th_plus"] for d in d1])
    tm = np.array([d["th_minus"] for d in d1])
    s = np.std([p["th_plus"] for p in samples], ddof=1)
    assert tp.std() == pytest.approx(s, rel=0.05)
    assert np.allclose(tm, tp * 0.5)                   # correlated within a block
    assert np.std([d["sq_d1"] for d in d1]) < 1e-9 * base["sq_d1"]
    with pytest.raises(my.YieldError):
        my.draw(samples[:2], 10, 1)
    with pytest.raises(my.YieldError):
        my.draw([dict(p, other=1.0) for p in samples], 10, 1)


def test_histogram_counts_everything():
    r = [180.0, 186.0, 199.5, 200.2, 213.9, 214.0, 230.0]
    lines = my.histogram(r)
    assert sum(int(ln.split()[-1]) for ln in lines) == len(r)
    assert lines[0].endswith(" 1") and lines[-1].endswith(" 2")
    assert "199-200    1" in lines and "200-201    1" in lines


def test_missing_sample_fails(tmp_path):
    with pytest.raises(my.YieldError, match="sample 1"):
        my.read_samples(tmp_path, "ss_1v62_70C", 3)


def test_sample_not_taken_is_a_miss(tmp_path):
    base = err.block_params(ideal_blocks())
    for k in (1, 2, 3):
        d = tmp_path / f"ff_1v98_0C_sample_{k}"
        d.mkdir()
        if k == 2:
            (d / "command.log").write_text("model_err: comparator offset outside +-128 nA\n")
            continue
        (d / "command.log").write_text("off_c32_na = 1.5\n")
        err.write_params(d / "blocks.txt", base)
    params, figs, lost = my.read_samples(tmp_path, "ff_1v98_0C", 3)
    assert len(params) == 2 and figs[1]["off_c32_na"] == 1.5
    assert lost == ["sample 2: model_err: comparator offset outside +-128 nA"]
    trims, failed = my.trim_all(params)
    # both draws pass, one sample of three was not taken: two thirds
    assert my.yields(trims, failed, len(params), len(lost)) == (pytest.approx(2 / 3), pytest.approx(2 / 3))
    assert my.yields(trims, 2, len(params), 0)[0] == pytest.approx(0.5)
    with pytest.raises(my.YieldError):
        my.yields([], 0, 2, 1)
