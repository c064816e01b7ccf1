# ============================================================================
# test_model.py              the model's equations, fits and trim
# ============================================================================
"""Tests of model/far_model.py and the model bench's parsing (benches/model/run.py): the equations on
known numbers, the parameter fits on synthetic data, and garbled or missing input."""
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.fit import MeasureError
from model import far_model as fm
from meas.search import NULL_SCALE, null_rescaled

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches/model/run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

BETA = 12.5e-6              # A/V^2, the plan's beta_s
LSB = 1e-6 / 63             # A, far_dac's unit at IO_nom = 1 uA


def square_law(beta=BETA, i_tail=0.78e-6, span=0.2, n=41):
    """An ideal squarer: IOUT_A,B = (beta/2)(Vb +- v/2)^2, Vb^2 = I_tail/beta - v^2/4."""
    v = np.linspace(-span, span, n)
    vb = np.sqrt(i_tail / beta - v ** 2 / 4)
    return v, beta / 2 * (vb + v / 2) ** 2, beta / 2 * (vb - v / 2) ** 2


def nominal_dac(bit5_units=32):
    units = [1, 2, 4, 8, 16, bit5_units]
    rows = {-1: (38 * LSB, 38 * LSB), 6: (38.5 * LSB, 38.5 * LSB)}
    rows.update({k: ((38 + u) * LSB, (38 + u) * LSB) for k, u in enumerate(units)})
    return fm.fit_dac(rows)


# ---- equations on known numbers ----

def test_200k_at_k_io_2p5e_11():
    assert fm.resistance(2.5e-11 / 1e-6, 1e-6) == pytest.approx(200e3, rel=1e-12)
    assert fm.resistance(fm.k_of_beta(BETA), 1e-6) == pytest.approx(200e3, rel=1e-12)


def test_factor_two_in_k_is_caught():
    # K = beta_s (the 2 dropped) would read 283 kOhm, K = 4 beta_s 141 kOhm
    assert fm.k_of_beta(BETA) == pytest.approx(25e-6)
    assert fm.resistance(BETA, 1e-6) == pytest.approx(282.84e3, rel=1e-4)


def test_nonpositive_k_or_io_fails():
    for k, io in ((0, 1e-6), (-25e-6, 1e-6), (25e-6, -1e-6), (float("nan"), 1e-6)):
        with pytest.raises(fm.ModelError):
            fm.resistance(k, io)


def test_io_nominal_ends_and_half_step():
    assert fm.io_nominal(0, dh=0) == pytest.approx(38 / 63 * 1e-6)
    assert fm.io_nominal(63, dh=1) == pytest.approx(101.5 / 63 * 1e-6)
    assert fm.io_nominal(25, dh=1) - fm.io_nominal(25, dh=0) == pytest.approx(LSB / 2)
    for bad in (-1, 64, 2.5, True):
        with pytest.raises(fm.ModelError):
            fm.io_nominal(bad)


def test_r_model_is_one_over_sqrt_2_beta_io_with_ideal_parameters():
    v, ia, ib = square_law()
    sq = fm.fit_squarer(v, ia, ib)
    dac = nominal_dac()
    for code in (0, 25, 63):
        want = 1 / math.sqrt(2 * BETA * fm.io_nominal(code, 1))
        assert fm.r_model(sq, dac, code) == pytest.approx(want, rel=1e-9)
    # R falls as the code rises
    assert fm.r_model(sq, dac, 26) < fm.r_model(sq, dac, 25)
    # a gain of 1.02 in the square-root cells lowers R by 1/1.02
    assert fm.r_model(sq, dac, 25, a_sc=1.02) == pytest.approx(fm.r_model(sq, dac, 25) / 1.02)


def test_model_code_for_200k():
    v, ia, ib = square_law()
    sq = fm.fit_squarer(v, ia, ib)
    # 200 kOhm needs IO = 1 uA = 63 units: code 25 with the half step (25.5 + 38 = 63.5 is nearest)
    assert fm.model_code(sq, nominal_dac()) == 25


def test_r_err_pct_both_orders():
    assert fm.r_err_pct(202e3, 200e3) == pytest.approx(1.0)
    assert fm.r_err_pct(198e3, 200e3) == pytest.approx(1.0)
    assert fm.r_err_pct(200e3, 202e3) == pytest.approx(100 * (1 - 200 / 202))
    with pytest.raises(fm.ModelError):
        fm.r_err_pct(200e3, 0)


# ---- parameter fits on synthetic data ----

def test_squarer_fit_recovers_beta_and_vb():
    v, ia, ib = square_law(beta=9.6e-6, i_tail=0.75e-6)
    sq = fm.fit_squarer(v, ia, ib)
    assert sq.beta_s == pytest.approx(9.6e-6, rel=1e-9)
    assert sq.vb == pytest.approx(math.sqrt(0.75e-6 / 9.6e-6), rel=1e-9)
    assert sq.nonlin < 1e-9


def test_squarer_fit_only_over_the_span():
    v, ia, ib = square_law(span=0.3, n=61)
    ia = ia.copy()
    ia[np.abs(v) > 0.2 + 1e-9] *= 1.5       # outside +-200 mV: must not enter the fit
    assert fm.fit_squarer(v, ia, ib).beta_s == pytest.approx(BETA, rel=1e-9)


def test_squarer_swapped_drains_fail():
    v, ia, ib = square_law()
    with pytest.raises(fm.ModelError):
        fm.fit_squarer(v, ib, ia)


def test_squarer_bad_input_fails():
    v, ia, ib = square_law()
    bad = ia.copy()
    bad[3] = -1e-9
    with pytest.raises(fm.ModelError):
        fm.fit_squarer(v, bad, ib)
    bad[3] = float("nan")
    with pytest.raises(fm.ModelError):
        fm.fit_squarer(v, bad, ib)
    with pytest.raises(fm.ModelError):
        fm.fit_squarer(v[:-1], ia, ib)
    with pytest.raises(fm.ModelError):                  # reaches only +-100 mV
        fm.fit_squarer(v[10:31], ia[10:31], ib[10:31])


def test_dac_fit_recovers_weights_and_io():
    dac = nominal_dac()
    assert dac.weights[5][0] == pytest.approx(32 * LSB)
    assert dac.half[1] == pytest.approx(LSB / 2)
    for code in (0, 1, 31, 32, 63):
        a, b = dac.io(code)
        assert a == pytest.approx(fm.io_nominal(code, 1)) and b == pytest.approx(a)
    s = dac.steps()
    assert s.shape == (63, 2)
    assert s.min() == pytest.approx(LSB) and s.max() == pytest.approx(LSB)


def test_dac_weight_slip_moves_the_smallest_step_and_r31_32():
    good, slip = nominal_dac(), nominal_dac(bit5_units=31)
    assert good.steps().min() == pytest.approx(LSB)
    assert slip.steps().min() == pytest.approx(0, abs=1e-15)
    v, ia, ib = square_law()
    sq = fm.fit_squarer(v, ia, ib)
    assert fm.r_model(sq, slip, 32) == pytest.approx(fm.r_model(sq, slip, 31), rel=1e-12)
    assert fm.r_model(sq, good, 32) < fm.r_model(sq, good, 31)


def test_dac_rows_missing_or_dead_fail():
    rows = {-1: (38 * LSB,) * 2, 6: (38.5 * LSB,) * 2}
    rows.update({k: ((38 + 2 ** k) * LSB,) * 2 for k in range(5)})
    with pytest.raises(fm.ModelError, match="missing"):
        fm.fit_dac(rows)                                 # bit 5 missing
    rows[5] = (38 * LSB, 70 * LSB)                       # bit 5 dead on output A
    with pytest.raises(fm.ModelError):
        fm.fit_dac(rows)
    rows[5] = (70 * LSB, "x")
    with pytest.raises(fm.ModelError):
        fm.fit_dac(rows)


def test_gain_sc_fit():
    v, ia, ib = square_law()
    io_a, io_b = 1.01e-6, 0.99e-6
    ixy = 1.03 * fm.ixy_ideal(ia, ib, io_a, io_b) + 2e-9
    assert fm.fit_gain_sc(ia, ib, io_a, io_b, ixy) == pytest.approx(1.03, rel=1e-9)
    with pytest.raises(fm.ModelError):                   # sign reversed
        fm.fit_gain_sc(ia, ib, io_a, io_b, -ixy)
    with pytest.raises(fm.ModelError):
        fm.fit_gain_sc(ia, ib, io_a, io_b, ixy[:-1])


# ---- error budget and noise ----

def test_quantisation_and_trim_error():
    dac = nominal_dac()
    # one unit on 63.5 units of IO: dR/R = 1/(2 * 63.5), half of it after DH
    assert fm.quantisation_pct(dac, 25) == pytest.approx(100 / (4 * 63.5), rel=1e-3)
    assert fm.r_step_rel(1e-6, LSB) == pytest.approx(-1 / 126)
    s, r = fm.trim_error_pct(0.4, {"a": 0.3, "b": -0.4})
    assert s == pytest.approx(1.1) and r == pytest.approx(math.sqrt(0.16 + 0.09 + 0.16))
    with pytest.raises(fm.ModelError):
        fm.trim_error_pct(float("nan"), {})


def test_noise_known_values():
    # 200 kOhm at 300 K: 0.288 pA/rtHz
    assert fm.resistor_noise_density(200e3, 300) == pytest.approx(0.2878e-12, rel=1e-3)
    assert fm.thermal_current_psd(1e-5, 300) == pytest.approx(4 * 1.380649e-23 * 300 * 2 / 3 * 1e-5)
    assert fm.output_noise_density([(4e-24, 1.0), (4e-24, 0.5)]) == pytest.approx(
        math.sqrt(4e-24 * 1.25))
    with pytest.raises(fm.ModelError):
        fm.output_noise_density([(-1e-24, 1.0)])
    # the squarer pair with gm_s = G reaches the terminals as sqrt(2) of one device's noise
    g = 5e-6
    assert fm.squarer_input_noise(g, g, 300) == pytest.approx(math.sqrt(2 * fm.thermal_current_psd(g, 300)))


# ---- the bench's parsing ----

def test_dac_rows_parse_and_garbled():
    text = "junk\ndac -1 = 6.0e-07 6.1e-07\ndac 6 = 6.08e-07 6.18e-07\n"
    assert run.dac_rows(text) == {-1: (6.0e-07, 6.1e-07), 6: (6.08e-07, 6.18e-07)}
    with pytest.raises(MeasureError):
        run.dac_rows("dac 0 = 6.0e-07 nan\n")
    with pytest.raises(MeasureError):
        run.dac_rows("dac 0 = 1e-7 1e-7\ndac 0 = 1e-7 1e-7\n")


def test_sc_rows_and_figure():
    assert run.sc_rows("sc 1 = 2e-9\nsc 0 = -1e-9\n", 2) == [-1e-9, 2e-9]
    with pytest.raises(MeasureError):
        run.sc_rows("sc 0 = -1e-9\n", 2)
    with pytest.raises(MeasureError):
        run.sc_rows("sc 0 = x\nsc 1 = 1e-9\n", 2)
    assert run.figure("core_code = 25\n", "core_code") == 25
    for bad in ("", "core_code = x\n", "core_code = 1\ncore_code = 2\n"):
        with pytest.raises(MeasureError):
            run.figure(bad, "core_code")


def test_core_without_squarer():
    core = (".subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS\n"
            "XSQ XG YG DA DB IBN VDD VSS far_squarer\n"
            "XSA DA IO_A DTA MA GOA IBN VDD VSS far_sqrt\n"
            ".ends far_core")
    out = run.core_without_squarer(core)
    assert out.splitlines()[0] == ".subckt far_core_sc XG YG XO YO IO_A IO_B IBN VDD VSS DA DB"
    assert "far_squarer" not in out and "XSA DA" in out and out.strip().endswith(".ends far_core_sc")
    with pytest.raises(run.BenchError):
        run.core_without_squarer(core.replace("far_squarer", "far_other"))


def test_bench_without_environment_fails():
    envv = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "benches/model/run.py")], env=envv, cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "SIGNOFF_DIR" in p.stderr


# ---- the errors under mismatch ----

U_NULL = 12.5e-9            # A, the null's nominal unit


def ideal_null(bad_bit=None):
    """far_null as drawn: +(31.5 - N) u on both sides; bad_bit steps up instead of down."""
    rows = {-1: (31.5 * U_NULL,) * 2}
    for k in range(6):
        w = -(2 ** k) * U_NULL
        rows[k] = ((31.5 * U_NULL - w if k == bad_bit else 31.5 * U_NULL + w),) * 2
    return fm.fit_null(rows)


def ideal_blocks(offset=0.0, th=0.0, gain_y=1.0):
    """Square law, nominal DAC, a pass stage of unit gain with an offset on both sides, the null."""
    v, ia, ib = square_law()
    sq = fm.fit_squarer_poly(v, ia, ib)
    dac = nominal_dac()
    ios = [dac.io_mean(c, dh=0) for c in fm.SC_CODES]
    c0 = offset / fm.I_UNIT
    x = [(c0, 1.0, 0.0, 0.0)] * 3
    y = [(c0, gain_y, 0.0, 0.0)] * 3
    return fm.Blocks(sq=sq, dac=dac, cp=fm.pass_table(ios, x, y), null=ideal_null(), th_plus=th,
                     th_minus=th)


def test_squarer_poly_slope_offset_and_roots():
    v, ia, ib = square_law()
    sq = fm.fit_squarer_poly(v, ia, ib)
    assert sq.g_s == pytest.approx(math.sqrt(BETA / 2), rel=1e-9)
    assert sq.v_os == pytest.approx(0, abs=1e-9)
    ra, rb = sq.roots(v)
    assert np.allclose(ra ** 2, ia, rtol=1e-6) and np.allclose(rb ** 2, ib, rtol=1e-6)
    # the pair balanced at v = +2 mV: V_os = +2 mV, not -2
    _, ia2, ib2 = square_law()
    sq2 = fm.fit_squarer_poly(v + 0.002, ia2, ib2)
    assert sq2.v_os == pytest.approx(0.002, rel=1e-6)
    with pytest.raises(fm.ModelError):
        fm.fit_squarer_poly(v, ib, ia)
    with pytest.raises(fm.ModelError):
        fm.fit_squarer_poly(v[10:31], ia[10:31], ib[10:31])


def test_pass_fit_and_interpolation():
    x = np.linspace(-1.2e-6, 1.2e-6, 11)
    xi = x / fm.I_UNIT
    y = fm.I_UNIT * (0.02 + 0.95 * xi + 0.01 * xi ** 2 - 0.003 * xi ** 3)
    assert fm.fit_pass(x, y) == pytest.approx((0.02, 0.95, 0.01, -0.003), abs=1e-9)
    with pytest.raises(fm.ModelError):
        fm.fit_pass(x, -y)
    with pytest.raises(fm.ModelError):
        fm.fit_pass(x[:4], y[:4])
    # a coefficient quadratic in IO comes back exactly between the nodes
    io = (0.7e-6, 1.1e-6, 1.5e-6)
    f = lambda i: 0.9 + 0.1 * (i / 1e-6) + 0.05 * (i / 1e-6) ** 2  # noqa: E731
    t = fm.pass_table(io, [(0, f(i), 0, 0) for i in io], [(0, 1, 0, 0)] * 3)
    assert t.coef("x", 1.3e-6)[1] == pytest.approx(f(1.3e-6), rel=1e-12)
    assert t.coef("y", 1.3e-6)[1] == pytest.approx(1.0)
    with pytest.raises(fm.ModelError):
        t.coef("z", 1e-6)
    with pytest.raises(fm.ModelError):
        fm.pass_table(io[::-1], t.x, t.y)


def test_null_dac_fit():
    null = ideal_null()
    assert null.u == pytest.approx(U_NULL)
    ix, iy = null.current(np.array([0, 31, 32, 63]))
    assert ix == pytest.approx(np.array([31.5, 0.5, -0.5, -31.5]) * U_NULL)
    assert iy == pytest.approx(ix)
    with pytest.raises(fm.ModelError):
        ideal_null(bad_bit=3)
    with pytest.raises(fm.ModelError):
        fm.fit_null({-1: (1e-9, 1e-9)})
    with pytest.raises(fm.ModelError):
        null.current(64)


def test_trim_without_mismatch_lands_at_200k():
    t = fm.emulate_trim(ideal_blocks())
    # IO = 1 uA at code 25 with DH off; R after trim with DH on: 200 kOhm sqrt(63/63.5)
    assert t.code == 25
    assert t.r == pytest.approx(200e3 * math.sqrt(63 / 63.5), rel=1e-6)
    assert t.nonlin < 1e-6 and not t.sat and t.passed


def test_trim_offset_nulled_and_searches_split():
    # 50 nA at both sides: the null takes 35 (50 nA - 3.5 u = 6.25 nA left); with the null off the
    # searches would end either side of 25, and the mean stays there
    b = ideal_blocks(offset=50e-9)
    t = fm.emulate_trim(b)
    assert t.null_code == 35
    assert t.offset == pytest.approx(6.25e-9, rel=1e-6)
    assert t.code in (24, 25, 26)
    big = fm.Blocks(sq=b.sq, dac=b.dac, cp=b.cp, null=fm.NullDac(base=(0.0, 0.0),
                    weights=tuple((-1e-15, -1e-15) for _ in range(6))), th_plus=0, th_minus=0)
    t2 = fm.emulate_trim(big)
    assert t2.c_plus < 25 < t2.c_minus and t2.code in (24, 25, 26)


def test_trim_reads_y_and_judges_x():
    # Y's gain 2% high: the trim reads Y at 200 kOhm, X is left 2% high, and fails at 5%
    assert fm.emulate_trim(ideal_blocks(gain_y=1.02)).err_pct == pytest.approx(
        100 * (math.sqrt(63 / 63.5) * 1.02 - 1), abs=0.5)
    assert not fm.emulate_trim(ideal_blocks(gain_y=1.05)).passed


def test_trim_criterion_both_limits():
    base = dict(null_code=32, c_plus=25, c_minus=25, code=25, sat=False, offset=0.0)
    assert fm.Trim(r=207.9e3, nonlin=0.019, **base).passed
    assert not fm.Trim(r=208.2e3, nonlin=0.001, **base).passed
    assert not fm.Trim(r=191.8e3, nonlin=0.001, **base).passed
    assert not fm.Trim(r=200e3, nonlin=0.0201, **base).passed


def test_trim_y_figures_beside_x():
    # Y's gain 2% high: the trim sets Y within a half step of 200 kOhm, X carries the 2%
    t = fm.emulate_trim(ideal_blocks(gain_y=1.02))
    assert abs(t.err_y_pct) < 1.0 and t.err_pct - t.err_y_pct == pytest.approx(2.0, abs=0.1)
    assert t.passed_y and t.nonlin_y < 1e-6


def test_balanced_trim_splits_the_gain_difference():
    # as built X carries all of Y's 5% (and fails); balanced, each side carries about half
    as_built = fm.emulate_trim(ideal_blocks(gain_y=1.05))
    balanced = fm.emulate_trim(ideal_blocks(gain_y=1.05), balanced=True)
    assert not as_built.passed and as_built.passed_y
    assert balanced.passed and balanced.passed_y
    assert balanced.err_pct == pytest.approx(as_built.err_pct - 2.5, abs=0.8)
    # R_Y/R_X = G_X/G_Y = 1/1.05
    assert balanced.err_y_pct == pytest.approx(100 * ((1 + balanced.err_pct / 100) / 1.05 - 1), abs=1e-6)
    # the comparator's threshold at search +'s point cancels in the mean of the two searches
    b = fm.emulate_trim(ideal_blocks(th=8e-9), balanced=True)
    assert b.c_plus < b.c_minus and abs(b.err_pct) < 1.0


def test_null_rescale_table():
    # f(32) = 1: the null code holds; f(0) = sqrt(38/70) held as 94/128, f(63) = sqrt(101/70) as 154
    assert list(fm.rescaled_null(20, [32])) == [20]
    assert NULL_SCALE[0] == 94 and NULL_SCALE[32] == 128 and NULL_SCALE[63] == 154
    assert list(fm.rescaled_null(20, [0, 63])) == [23, 18]        # 23.07, 17.70
    assert list(fm.rescaled_null(45, [0, 63])) == [41, 48]        # 41.41, 47.74
    assert list(fm.rescaled_null(0, [63])) == [0]                  # -6.4 held at 0
    assert list(fm.rescaled_null(63, [63])) == [63]                # 69.4 held at 63
    with pytest.raises(fm.ModelError):
        fm.rescaled_null(64, [32])
    with pytest.raises(ValueError):
        null_rescaled(20, 64)


def test_null_rescale_follows_an_offset_that_grows_with_io():
    # 300 nA at code 32 that scales as sqrt(IO): nulled at code 32, about 10 nA of it comes back near
    # the trimmed code 25 as built; the rescaled null follows it
    b = ideal_blocks(offset=300e-9)
    io32 = b.dac.io_mean(32, dh=0)
    ios = b.cp.io
    c0 = [300e-9 * math.sqrt(i / io32) / fm.I_UNIT for i in ios]
    x = [(c, 1.0, 0.0, 0.0) for c in c0]
    grown = fm.Blocks(sq=b.sq, dac=b.dac, cp=fm.pass_table(ios, x, x), null=b.null, th_plus=0,
                      th_minus=0)
    plain = fm.emulate_trim(grown, rescale=False)
    rescaled = fm.emulate_trim(grown, rescale=True)
    assert plain.code in (24, 25) and rescaled.code in (24, 25)
    assert plain.offset < -8e-9
    assert abs(rescaled.offset) < abs(plain.offset) / 2
