# ============================================================================
# test_far_noise.py          the noise model and its bench's readers
# ============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

from meas.fit import MeasureError
from model import far_noise as fn

ROOT = Path(__file__).resolve().parents[1]
TINY = 1e-40


def load_bench():
    spec = importlib.util.spec_from_file_location("noise_model_run", ROOT / "benches/noise_model/run.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def symmetric(gm_t=4e-6, gm_unit=1e-6, loud=None, psd=1e-24):
    """Balanced halves: T at gm_t, every other group at gm_unit; only LOUD makes noise."""
    groups = {n: fn.Group(gm=gm_unit, psd=TINY) for n in fn.required()}
    groups["TA"] = fn.Group(gm=gm_t, psd=TINY)
    groups["QB"] = fn.Group(gm=gm_t, psd=TINY)
    if loud:
        groups[loud] = fn.Group(gm=groups[loud].gm, psd=psd)
    return groups


DAC_QUIET = {"DACA": TINY, "DACB": TINY, "DACD": TINY}


# ---- known answers -------------------------------------------------------------
def test_direct_group_passes_as_it_is():
    share = fn.shares(symmetric(loud="MPX"), DAC_QUIET)
    assert fn.total(share) == pytest.approx(1e-12, rel=1e-6)


def test_t_o_diode_is_amplified_by_half_t_over_t_o():
    # balanced pairs: w2 = 1/2, so a current into T_O weighs gm_T/(2 gm_TO) = 2
    share = fn.shares(symmetric(loud="TOA"), DAC_QUIET)
    assert fn.total(share) == pytest.approx(2e-12, rel=1e-6)


def test_t_out_diode_weight():
    # k_GO/gm_TOUT = (gm_T/2 - gm_QA)/gm_TOUT = (2 - 1)/1
    share = fn.shares(symmetric(loud="TOUTB"), DAC_QUIET)
    assert fn.total(share) == pytest.approx(1e-12, rel=1e-6)


def test_squarer_pair_adds_and_tail_cancels():
    pair = fn.total(fn.shares(symmetric(loud="SA"), DAC_QUIET))
    tail = fn.total(fn.shares(symmetric(loud="ST"), DAC_QUIET))
    assert pair == pytest.approx(1e-12, rel=1e-6)
    assert tail < 1e-18


def test_balanced_tails_cancel_and_mirror_halves():
    assert fn.total(fn.shares(symmetric(loud="C1A"), DAC_QUIET)) < 1e-18
    # e = i/2/(G1 + G2) = i/2/(1e-6), times gm_T = 4e-6: 2 i
    assert fn.total(fn.shares(symmetric(loud="PMA"), DAC_QUIET)) == pytest.approx(2e-12, rel=1e-6)


def test_unbalanced_pair_lets_its_tail_through():
    groups = symmetric(loud="C1A")
    groups["G1A"] = fn.Group(gm=3e-6, psd=TINY)
    assert fn.total(fn.shares(groups, DAC_QUIET)) > 1e-13


def test_dac_common_part_cancels_between_halves():
    common = {"DACA": 1e-24, "DACB": 1e-24, "DACD": TINY}
    own = {"DACA": 1e-24, "DACB": 1e-24, "DACD": 2e-24}
    assert fn.total(fn.shares(symmetric(), common)) < 1e-15
    # each output's own 1e-24 at weight 2, both halves: sqrt(2 * 4e-24)
    assert fn.total(fn.shares(symmetric(), own)) == pytest.approx(math.sqrt(8e-24), rel=1e-3)


# ---- bad inputs ----------------------------------------------------------------
def test_missing_group_fails():
    groups = symmetric()
    del groups["TOB"]
    with pytest.raises(fn.NoiseModelError):
        fn.shares(groups, DAC_QUIET)


def test_negative_density_or_gm_fails():
    groups = symmetric()
    groups["QA"] = fn.Group(gm=1e-6, psd=-1e-24)
    with pytest.raises(fn.NoiseModelError):
        fn.shares(groups, DAC_QUIET)
    groups = symmetric()
    groups["TA"] = fn.Group(gm=float("nan"), psd=1e-24)
    with pytest.raises(fn.NoiseModelError):
        fn.shares(groups, DAC_QUIET)


def test_missing_dac_term_fails():
    with pytest.raises(fn.NoiseModelError):
        fn.shares(symmetric(), {"DACA": 1e-24, "DACB": 1e-24})


# ---- the bench's readers -------------------------------------------------------
def test_rows_read_and_refuse():
    run = load_bench()
    text = "unit TA = 1e-12 2e-13\nunit QA = 3e-12 4e-13\n"
    assert run.rows(text, "unit", 2) == {"TA": [1e-12, 2e-13], "QA": [3e-12, 4e-13]}
    for bad in ("unit TA = 1e-12\n", "unit TA = 1e-12 x\n", "unit TA = 1 2\nunit TA = 1 2\n"):
        with pytest.raises(MeasureError):
            run.rows(bad, "unit", 2)


def test_code_figure():
    run = load_bench()
    assert run.code_figure("code = 0\n") == 0
    assert run.code_figure("x\ncode = 24\n") == 24
    for bad in ("", "code = 24.5\n", "code = 64\n", "code = 1\ncode = 2\n"):
        with pytest.raises(MeasureError):
            run.code_figure(bad)


def test_groups_resolve_to_kit_transistors():
    run = load_bench()
    bodies = {}
    for c in run.CELLS:
        bodies.update(run.subckt_bodies((ROOT / "cells" / f"{c}.spice").read_text()))
    assert set(run.GROUPS) == set(fn.required())
    for units in run.GROUPS.values():
        for u in units:
            for p in u.split("+"):
                model, params = run.resolve(bodies, p)
                assert model.startswith("sky130_fd_pr__") and any(t.startswith("w=") for t in params)
    with pytest.raises(run.BenchError):
        run.resolve(bodies, "xsa.xnothere")
