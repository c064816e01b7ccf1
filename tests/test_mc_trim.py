# ============================================================================
# test_mc_trim.py            tests of the mismatch trim bench's figures
# ============================================================================
import re
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas.fit import MeasureError
from meas.mc_trim import (HOLD, Prediction, check_repeat, interpolate, load_sweep, null_code,
                          offset_at_zero, parse_dac, parse_figure, parse_null_rows, parse_null_state,
                          parse_rows, predict_trim, repeat_codes, sample_figures, sat_margin)
from meas.search import SearchResult

CASES = Path(__file__).resolve().parent / "cases"
IREF = 1e-6
UNIT = 12.5e-9       # the null's step
IO0 = 0.6e-6         # the DAC's fixed part
STEP = 1e-6 / 63     # the DAC's step
SOURCE = np.linspace(-0.6e-6, 0.6e-6, 13)   # the test source's points


# ---- a made-up chip ----------------------------------------------------------
# The DAC gives IO_A = IO0 + code * STEP and IO_B 1% more. At +-200 mV the core's YO carries
# core(IO_A, IO_B) plus an offset, with a cross term of IO_A and IO_B that one input's sweep cannot
# see; search + reads it against IREF, search - sinks it from IREF. The null sources (31.5 - n) units
# into YO and (n - 31.5) into XO.

def io(code, dh=0):
    a = IO0 + code * STEP + dh * STEP / 2
    return a, 1.01 * a


def core(a, b, cross=0.0):
    a0, b0 = io(HOLD)
    return 0.5 * (a + b) - 0.55e-6 + cross * (a - a0) * (b - b0) / 1e-6


def null_yo(n):
    return (31.5 - n) * UNIT


def ina_of(ph, a, b, offset, n, cross=0.0):
    """I(INA) in search + (ph 0) or search - (ph 1); INB carries IREF in search + and nothing in -."""
    i = core(a, b, cross)
    return (i if ph == 0 else IREF - i) + offset + null_yo(n)


def code_at(current, n, offset=0.0):
    """The code (real) where core(IO_A, IO_B) + offset + null equals current, without cross term."""
    return ((current - offset - null_yo(n) + 0.55e-6) / 1.005 - IO0) / STEP


def null_text(offset, unit=UNIT):
    """The null state's rows: YO's offset plus the null's current on INA, nothing on INB."""
    return "".join(f"nullstate {n} {offset + (31.5 - n) * unit:.9e} 0 {(n - 31.5) * unit:.9e} "
                   f"{(31.5 - n) * unit:.9e}\n" for n in (0, 1, 2, 4, 8, 16, 32))


def dac_text(offset=0.0, n=HOLD):
    rows = []
    for dh, codes in ((0, (0, 1, 2, 4, 8, 16, 32)), (1, (0,))):
        for c in codes:
            a, b = io(c, dh)
            rows.append(f"dac {dh} {c} {a:.9e} {b:.9e} {ina_of(0, a, b, offset, n):.9e} {IREF:.9e}")
    return "\n".join(rows) + "\n"


def write_sweeps(folder, offset=0.0, n=HOLD, cross=0.0, drift=0.0, half_split=20e-9):
    """sweep_PH_p.txt and sweep_PH_n.txt at resistor code HOLD and null code n, in wrdata's columns;
    IO_A - IO_B drifts by drift over each sweep."""
    a0, b0 = io(HOLD)
    for ph in (0, 1):
        for split, sign in (("p", 1), ("n", -1)):
            a = a0 + SOURCE + sign * half_split + drift * SOURCE / SOURCE[-1]
            b = b0 + SOURCE - sign * half_split
            ina = ina_of(ph, a, b, offset, n, cross)
            inb = np.full_like(ina, IREF if ph == 0 else 0.0)
            with open(folder / f"sweep_{ph}_{split}.txt", "w") as f:
                for row in zip(SOURCE, SOURCE, SOURCE, a, SOURCE, b, SOURCE, ina, SOURCE, inb):
                    f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def load(folder):
    return {(ph, s): load_sweep(folder / f"sweep_{ph}_{s}.txt", len(SOURCE))
            for ph in (0, 1) for s in ("p", "n")}


def chip(folder, offset=0.0, n=None, cross=0.0):
    null = parse_null_state(null_text(offset))
    n = null_code(null, 0.0) if n is None else n
    write_sweeps(folder, offset, n, cross)
    dac, rows = parse_dac(dac_text(offset, n))
    return Prediction(null, dac, load(folder), n, held_rows=rows[HOLD][2:])


# ---- interpolation -----------------------------------------------------------

def test_interpolate_known_answers():
    x = np.linspace(0.5e-6, 1.7e-6, 121)
    assert interpolate(x, 2 * x, 1.234e-6) == pytest.approx(2.468e-6, rel=1e-12)
    # a cubic is exact, between the points and on them, either end too
    cubic = lambda u: 3e-7 - 0.4 * u + 2e5 * u ** 2 - 1e11 * u ** 3
    for q in (0.5e-6, 0.5037e-6, 1.0001e-6, 1.6999e-6, 1.7e-6):
        assert interpolate(x, cubic(x), q) == pytest.approx(cubic(q), rel=1e-9, abs=1e-18)
    # unequal spacing
    w = np.array([0.0, 0.1, 0.3, 0.35, 0.9, 1.0])
    assert interpolate(w, w ** 3, 0.6) == pytest.approx(0.216, rel=1e-9)


def test_interpolate_bad_input_fails():
    x = np.linspace(0.0, 1.0, 11)
    for bad in (lambda: interpolate(x, x, 1.01), lambda: interpolate(x, x, -0.01),
                lambda: interpolate(x[::-1], x, 0.5), lambda: interpolate(x[:3], x[:3], 0.5),
                lambda: interpolate(x, x[:-1], 0.5),
                lambda: interpolate(np.r_[x[:5], x[4], x[6:]], x, 0.5)):
        with pytest.raises(MeasureError):
            bad()
    y = x.copy()
    y[4] = np.nan
    with pytest.raises(MeasureError):
        interpolate(x, y, 0.5)


# ---- the null state ----------------------------------------------------------

def test_null_state_round_trip():
    s = parse_null_state("noise\n" + null_text(40e-9) + "cmp_offset_minus = 1e-9\n")
    assert s.d(0) == pytest.approx(40e-9 + 31.5 * UNIT, rel=1e-6)
    assert s.d(32) == pytest.approx(40e-9 - 0.5 * UNIT, rel=1e-6)
    assert s.d(63) == pytest.approx(40e-9 - 31.5 * UNIT, rel=1e-6)
    assert s.current(63) == pytest.approx((31.5 * UNIT, -31.5 * UNIT), rel=1e-6)
    assert s.rows(5) == pytest.approx((40e-9 + 26.5 * UNIT, 0.0), rel=1e-6)


def test_null_code_known_answers_and_threshold_sign():
    def null(offset, th):
        return predict_trim(_Tables(parse_null_state(null_text(offset))), 0.0, th).null_code
    # 31.5 + offset/UNIT, truncated: the last code whose d stays above the threshold
    assert null(0.0, 0.0) == 31
    assert null(100e-9, 0.0) == 39
    assert null(-100e-9, 0.0) == 23
    # a comparator that wants 2 units more on INA stops 2 codes earlier
    assert null(100e-9, 2 * UNIT) == 37
    assert null(100e-9, -2 * UNIT) == 41
    # beyond the reach: the rails
    assert null(500e-9, 0.0) == 63
    assert null(-500e-9, 0.0) == 0


def test_null_state_missing_repeated_or_garbled_fails():
    text = null_text(0.0)
    lines = text.splitlines()
    for bad in ("\n".join(lines[:-1]),                      # code 32 missing
                "\n".join(lines[1:]),                       # code 0 missing
                text + lines[3] + "\n",                     # a row twice
                text.replace(lines[2], "nullstate 2 nan 0 0 0"),
                text.replace(lines[2], "nullstate 2 1e-7 0 0"),    # a short row
                text.replace(lines[2], "nullstate 3 1e-7 0 0 0"),  # a code that is not a bit
                text.replace(lines[2], "nullstate 2.5 1e-7 0 0 0"),
                null_text(0.0, unit=-UNIT),                  # d rising with the code
                ""):
        with pytest.raises(MeasureError):
            parse_null_state(bad)


# ---- the DAC -----------------------------------------------------------------

def test_dac_round_trip():
    dac, rows = parse_dac("x = 1\n" + dac_text())
    for c in (0, 5, 31, 32, 63):
        assert dac.current(c) == pytest.approx(io(c), rel=1e-7)
    assert dac.current(40, dh=1) == pytest.approx(io(40, dh=1), rel=1e-7)
    assert rows[0][1] == pytest.approx(1.01 * IO0) and rows[0][3] == pytest.approx(IREF)
    with pytest.raises(MeasureError):
        dac.current(64)


def test_dac_missing_repeated_or_garbled_fails():
    text = dac_text()
    lines = text.splitlines()
    for bad in ("\n".join(lines[:-1]),                      # the half step missing
                "\n".join(lines[1:]),                       # code 0 missing
                text + lines[2] + "\n",                     # a row twice
                text.replace(lines[2], "dac 0 2 nan 1e-6 1e-6 1e-6"),
                text.replace(lines[2], "dac 0 2 1e-6 1e-6 1e-6"),   # a short row
                text.replace(lines[2], "dac 0 3 1e-6 1e-6 1e-6 1e-6"),
                text.replace(lines[0], lines[0].replace("dac 0 0 ", "dac 0 0 -")),
                ""):
        with pytest.raises(MeasureError):
            parse_dac(bad)


# ---- the sweeps and the prediction -------------------------------------------

def test_sweep_file_missing_garbled_or_wrong_fails(tmp_path):
    write_sweeps(tmp_path)
    good = tmp_path / "sweep_0_p.txt"
    s = load_sweep(good, len(SOURCE))
    assert len(s.ina) == len(SOURCE)
    assert s.half_difference[0] == pytest.approx(20e-9 + (io(HOLD)[0] - io(HOLD)[1]) / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        load_sweep(tmp_path / "missing.txt", len(SOURCE))
    with pytest.raises(MeasureError):
        load_sweep(CASES / "mc_trim_sweep_garbled.txt", 4)
    with pytest.raises(MeasureError):
        load_sweep(good, len(SOURCE) + 1)                   # a point short
    lines = good.read_text().splitlines()
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines[:7] + [lines[7].replace(lines[7].split()[7], "nan")] + lines[8:]))
    with pytest.raises(MeasureError):
        load_sweep(bad, len(SOURCE))
    bad.write_text("\n".join(lines[::-1]))                  # falling
    with pytest.raises(MeasureError):
        load_sweep(bad, len(SOURCE))
    bad.write_text("")
    with pytest.raises(MeasureError):
        load_sweep(bad, len(SOURCE))
    write_sweeps(tmp_path, drift=0.3e-9)
    with pytest.raises(MeasureError):
        load_sweep(tmp_path / "sweep_0_p.txt", len(SOURCE))  # IO_A - IO_B moves


def test_prediction_known_crossing(tmp_path):
    pred = chip(tmp_path, offset=20e-9)
    # the null ends at 31.5 + 20 nA / UNIT = 33.1, so 33, and the sweeps hold it
    assert pred.null_code == 33
    for c in (0, 17, 32, 45, 63):
        a, b = io(c)
        assert pred.rows(0, c, 33) == pytest.approx((ina_of(0, a, b, 20e-9, 33), IREF), abs=1e-15)
        assert pred.d(1, c, 40) == pytest.approx(ina_of(1, a, b, 20e-9, 40), abs=1e-15)
    # a null code one higher takes one unit from INA, in either search
    for ph in (0, 1):
        assert pred.d(ph, 20, 34) - pred.d(ph, 20, 33) == pytest.approx(-UNIT, rel=1e-6)
    # the null leaves 1.25 nA on INA: search + stops below IREF's crossing (59.29), search - below the
    # crossing 2.5 nA higher (59.44)
    r = predict_trim(pred, 0.0, 0.0)
    assert r.null_code == 33
    assert code_at(IREF, 33, 20e-9) == pytest.approx(59.2858, abs=1e-4)
    assert code_at(IREF, 33, -20e-9 - 2 * null_yo(33)) == pytest.approx(59.4425, abs=1e-4)
    assert (r.c_plus, r.c_minus, r.code, r.sat) == (59, 59, 59, False)
    # 20 nA more offset: the null ends one code higher, the mean stays
    r = predict_trim(chip(tmp_path, offset=40e-9), 0.0, 0.0)
    assert r.null_code == 34 and r.code == 59
    # out of the sweeps' reach fails
    wide = Prediction(pred.null, parse_dac(dac_text().replace("dac 0 32 ", "dac 0 32 9"))[0], pred.sweeps,
                      33)
    with pytest.raises(MeasureError):
        wide.rows(0, 63, 33)


def test_prediction_between_the_splits_with_a_cross_term(tmp_path):
    # 2 nA of cross term of IO_A and IO_B at codes 0 and 63; across the splits only the term's
    # curvature in d is left, -c (d - d_n)(d_p - d), a few pA
    cross = 2e-9 / (0.5e-6 * 0.505e-6 / 1e-6)
    pred = chip(tmp_path, n=32, cross=cross)
    d_hold = (io(HOLD)[0] - io(HOLD)[1]) / 2
    d_p, d_n = d_hold + 20e-9, d_hold - 20e-9
    for c in (0, 7, 31, 33, 50, 63):
        a, b = io(c)
        d = (a - b) / 2
        residual = -cross / 1e-6 * (d - d_n) * (d_p - d)
        for ph in (0, 1):
            sign = 1 if ph == 0 else -1
            assert pred.rows(ph, c, 32)[0] == pytest.approx(
                ina_of(ph, a, b, 0.0, 32, cross) + sign * residual, abs=1e-14)
        assert abs(residual) < 4e-12
    a, b = io(0)
    assert abs(ina_of(0, a, b, 0.0, 32, cross) - ina_of(0, a, b, 0.0, 32)) > 1.9e-9


def test_prediction_against_the_dac_row_or_with_splits_swapped_fails(tmp_path):
    write_sweeps(tmp_path)
    null = parse_null_state(null_text(0.0))
    dac, rows = parse_dac(dac_text())
    Prediction(null, dac, load(tmp_path), HOLD, held_rows=rows[HOLD][2:])
    with pytest.raises(MeasureError):
        Prediction(null, dac, load(tmp_path), HOLD, held_rows=(rows[HOLD][2] + 0.2e-9, rows[HOLD][3]))
    swapped = load(tmp_path)
    swapped[(1, "p")], swapped[(1, "n")] = swapped[(1, "n")], swapped[(1, "p")]
    with pytest.raises(MeasureError):
        Prediction(null, dac, swapped, HOLD)


# ---- the searches on made-up tables ------------------------------------------

def r_lin(c):
    # R falls with the code; 200 kOhm between codes 31 and 32 (current crosses 1 uA at code 31.5)
    return 0.2 / (1e-6 + (c - 31.5) * 5e-9)


class _Tables:
    """A prediction from tables: the null state's rows, and an ideal resistor R(code) at +-200 mV with
    an offset current in the searches, steered as far_trimsw does."""

    def __init__(self, null=None, r_of_code=r_lin, offset=0.0):
        self.null = null or parse_null_state(null_text(0.0))
        self.r_of_code, self.offset = r_of_code, offset

    def d_null(self, n):
        return self.null.d(n)

    def d(self, ph, code, n):
        i = 0.2 / self.r_of_code(code)
        return i + self.offset - IREF if ph == 0 else IREF - (i - self.offset)


def test_offset_currents_cancel_in_the_mean():
    # the offset the null leaves, +-40 nA, moves c+ and c- apart, not the mean
    r = predict_trim(_Tables(), 0.0, 0.0)
    assert (r.c_plus, r.c_minus, r.code) == (31, 31, 31)
    for off in (40e-9, -40e-9):
        r = predict_trim(_Tables(offset=off), 0.0, 0.0)
        assert abs(r.c_plus - r.c_minus) >= 14 and r.code in (31, 32)
    # a positive offset makes search + read more current, so c+ falls
    r = predict_trim(_Tables(offset=40e-9), 0.0, 0.0)
    assert r.c_plus < r.c_minus


def test_comparator_offset_sign():
    # D = +20 nA at both operating points: search + keeps codes up to 20 nA above IREF (c+ up 4 codes
    # at 5 nA a code), search - keeps codes whose current is up to 20 nA under IREF only (c- down 4)
    r = predict_trim(_Tables(), 20e-9, 20e-9)
    assert (r.c_plus, r.c_minus, r.code) == (35, 27, 31)
    r = predict_trim(_Tables(), -20e-9, -20e-9)
    assert (r.c_plus, r.c_minus, r.code) == (27, 35, 31)
    # thresholds unequal between the two operating points: half their difference stays
    r = predict_trim(_Tables(), 20e-9, 0.0)
    assert (r.c_plus, r.c_minus, r.code) == (35, 31, 33)


def test_null_at_a_rail_raises_sat():
    assert not predict_trim(_Tables(), 0.0, 0.0).sat
    for off, n in ((500e-9, 63), (-500e-9, 0)):
        r = predict_trim(_Tables(null=parse_null_state(null_text(off))), 0.0, 0.0)
        assert r.sat and r.null_code == n and r.code == 31


# ---- the repeat --------------------------------------------------------------

def repeat_text(pred, result, shift=0.0):
    plus, minus = repeat_codes(result)
    a, b = pred.null.rows(result.null_code)
    text = f"nchk {result.null_code} {a:.9e} {b:.9e}\n"
    for ph, codes in ((0, plus), (1, minus)):
        for c in codes:
            a, b = pred.rows(ph, c, result.null_code)
            text += f"chk {ph} {c} {a:.9e} {b + shift:.9e}\n"
    return text


def test_repeat_check(tmp_path):
    pred = chip(tmp_path, offset=-30e-9, cross=1e-3)
    r = predict_trim(pred, 2e-9, -1e-9)
    assert repeat_codes(SearchResult(20, 24, 22, False, 30)) == ([20, 22], [22, 24])
    assert repeat_codes(SearchResult(22, 22, 22, False, 30)) == ([22], [22])
    text = repeat_text(pred, r)
    assert check_repeat(text, pred, r) < 1e-13
    assert check_repeat(repeat_text(pred, r, 0.09e-9), pred, r) == pytest.approx(0.09e-9, rel=1e-3)
    with pytest.raises(MeasureError, match="rig"):
        check_repeat(repeat_text(pred, r, 0.11e-9), pred, r)
    with pytest.raises(MeasureError):
        check_repeat(repeat_text(pred, r, -0.11e-9), pred, r)
    lines = text.splitlines()
    for bad in ("\n".join(lines[1:]),                       # the null row missing
                "\n".join(lines[:-1]),                      # a row missing
                text + lines[-1] + "\n",                    # a row twice
                text + "chk 0 5 1e-6 1e-6\n",               # a code not asked for
                text.replace(f"nchk {r.null_code} ", f"nchk {r.null_code + 1} "),
                ""):
        with pytest.raises(MeasureError):
            check_repeat(bad, pred, r)


def test_rows_of_other_tags_are_ignored():
    assert parse_rows("chk 0 1 1e-6 1e-6\nnullstate 3 1e-7 0 0 0\n", "tab") == {}
    assert parse_null_rows("nchk 3 1e-7 0\nchk 0 1 1e-6 1e-6\n", "ntab") == {}


def test_node_listing_is_not_a_null_row():
    # a transient's initial solution lists node nul; only the rows' tag is read
    text = null_text(0.0) + "nul                                5.70606e-09\n"
    assert parse_null_state(text).d(0) == pytest.approx(31.5 * UNIT, rel=1e-6)


def test_parse_figure_once_only():
    assert parse_figure("x\ncmp_offset = -2.5E-09\n", "cmp_offset") == pytest.approx(-2.5e-9)
    for bad in ("", "cmp_offset = \n", "cmp_offset = abc\n", "cmp_offset = 1\ncmp_offset = 2\n",
                "cmp_offset = inf\n"):
        with pytest.raises(MeasureError):
            parse_figure(bad, "cmp_offset")


# ---- sweeps at the trimmed code, margins -------------------------------------

def sweep(r, i0=0.0, span=0.2, points=21):
    v = np.linspace(-span, span, points)
    return v, v / r + i0


def sweep_xy(r, i0, r_y, i0_y):
    v = np.linspace(-0.2, 0.2, 21)
    return v, v / r + i0, v / r_y + i0_y


def offsets(i0_reset=(200e-9, 250e-9, 300e-9), i0_null=(-30e-9, 5e-9, 40e-9)):
    out = {}
    for c, a, b in zip((8, 32, 56), i0_reset, i0_null):
        out[(c, "reset")] = sweep(200e3, a, span=0.02, points=2)
        out[(c, "null")] = sweep(200e3, b, span=0.02, points=2)
    return out


def test_offset_at_zero():
    v = np.array([-0.02, 0.02]) - 0.6e-3               # the pins' drop through 2 kOhm
    assert offset_at_zero(v, v / 200e3 + 123e-9) == pytest.approx(123e-9, rel=1e-6)
    assert offset_at_zero(v[::-1], v[::-1] / 200e3 - 45e-9) == pytest.approx(-45e-9, rel=1e-6)
    # the nearest points either side are used, not the ends
    w = np.linspace(-0.2, 0.2, 21) + 1e-3
    assert offset_at_zero(w, w / 200e3 + 0.5e-6 * w ** 2 + 7e-9) == pytest.approx(7e-9, abs=0.01e-9)
    with pytest.raises(MeasureError):
        offset_at_zero(v + 0.05, v / 200e3)              # does not straddle v = 0
    with pytest.raises(MeasureError):
        offset_at_zero(v[:1], v[:1] / 200e3)
    with pytest.raises(MeasureError):
        offset_at_zero(v, [1e-7])
    with pytest.raises(MeasureError):
        offset_at_zero(v, [1e-7, float("nan")])


SCHEMATIC = """.subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS
Xsq XG YG DA DB NB VDD VSS far_squarer
.ends
"""
EXTRACTED = """.subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X42 xsq_s XG xsq_sa1 xsq_s sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X7 da xsa_gp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 xsq_sa1 XG da xsq_s sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
.ends
"""


def show_table(devices):
    names = " ".join(d for d, _, _ in devices)
    vds = " ".join(f"{x:g}" for _, x, _ in devices)
    vdsat = " ".join(f"{x:g}" for _, _, x in devices)
    return (" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
            f"     device {names}\n      model {' '.join('m' for _ in devices)}\n"
            f"        vds {vds}\n      vdsat {vdsat}\n")


def test_sat_margin_worst_of_both_tables_either_order(tmp_path):
    a = tmp_path / "sat_p200.txt"
    b = tmp_path / "sat_m200.txt"
    a.write_text(show_table([("m.xcore.xsq.xmt.msky", 0.30, 0.10), ("m.xcore.xsa.xmpo.ms", -0.5, -0.2),
                             ("m.xcmp.xmt1.msky130", 0.01, 0.1)]))      # outside the core: left out
    b.write_text(show_table([("m.xcore.xsq.xmt.msky", 0.16, 0.10), ("m.xcore.xsa.xmpo.ms", -0.5, -0.2)]))
    assert sat_margin([a, b], SCHEMATIC) == (pytest.approx(0.06), "m.xcore.xsq.xmt.msky")
    assert sat_margin([b, a], SCHEMATIC) == (pytest.approx(0.06), "m.xcore.xsq.xmt.msky")
    # a PMOS's negative VDS counts by its size
    b.write_text(show_table([("m.xcore.xsa.xmpo.ms", -0.25, -0.22)]))
    assert sat_margin([a, b], SCHEMATIC)[0] == pytest.approx(0.03)
    assert sat_margin([b, a], SCHEMATIC)[0] == pytest.approx(0.03)


def test_sat_margin_on_an_extracted_core(tmp_path):
    # the dummy and the squarer's bottom series unit are left out by their nets, the rest counts
    a = tmp_path / "sat_p200.txt"
    a.write_text(show_table([("m.xcore.x3.msky130_fd", 0.0, 0.05), ("m.xcore.x42.msky130_f", 0.01, 0.2),
                             ("m.xcore.x7.msky130_fd", 0.25, 0.2), ("m.xcore.x8.msky130_fd", 0.3, 0.1)]))
    assert sat_margin([a], EXTRACTED) == (pytest.approx(0.05), "m.xcore.x7.msky130_fd")
    with pytest.raises(MeasureError):
        sat_margin([a], "* no core here\n")


def test_sat_margin_without_core_devices_or_file_fails(tmp_path):
    a = tmp_path / "sat_p200.txt"
    a.write_text(show_table([("m.xdut.xsq.xmt.msky1", 0.3, 0.1), ("m.xcmp.xmt1.msky130", 0.3, 0.1)]))
    with pytest.raises(MeasureError):
        sat_margin([a], SCHEMATIC)
    with pytest.raises(MeasureError):
        sat_margin([tmp_path / "missing.txt"], SCHEMATIC)
    a.write_text("")
    with pytest.raises(MeasureError):
        sat_margin([a], SCHEMATIC)


# ---- a sample's figures ------------------------------------------------------

def figures(r=204e3, i0=10e-9, untrimmed=(190e3, 280e-9), result=None, offs=None, sat=0.072,
            y=(198e3, -6e-9)):
    result = result or SearchResult(31, 31, 31, False, 44)
    return sample_figures(result, 1.5e-9, -2.5e-9, sweep_xy(r, i0, *y), sweep(*untrimmed),
                          offs or offsets(), sat)


def test_sample_figures_known_answer():
    f = figures()
    assert (f["null_code"], f["code"], f["c_plus"], f["c_minus"], f["sat"]) == (44, 31, 31, 31, 0)
    assert f["r_kohm"] == pytest.approx(204.0, rel=1e-6)
    assert f["err_pct"] == pytest.approx(2.0, rel=1e-6)
    assert f["offset_trim_na"] == pytest.approx(10.0, rel=1e-6)
    assert f["r_untrimmed_kohm"] == pytest.approx(190.0, rel=1e-6)
    assert f["offset_untrimmed_na"] == pytest.approx(280.0, rel=1e-6)
    assert f["cmp_offset_na"] == pytest.approx(1.5) and f["cmp_offset_minus_na"] == pytest.approx(-2.5)
    assert f["offset_c8_na"] == pytest.approx(200.0, rel=1e-6)
    assert f["offset_c32_na"] == pytest.approx(250.0, rel=1e-6)
    assert f["offset_c56_na"] == pytest.approx(300.0, rel=1e-6)
    assert f["offset_null_c8_na"] == pytest.approx(-30.0, rel=1e-6)
    assert f["offset_null_c32_na"] == pytest.approx(5.0, rel=1e-6)
    assert f["offset_null_c56_na"] == pytest.approx(40.0, rel=1e-6)
    assert f["sat_min_mv"] == pytest.approx(72.0)
    assert f["nonlin_pct"] < 1e-6 and f["pass"] == 1
    # Y beside X: R out of Y, its error and offset; the pass stays with X
    assert f["r_y_kohm"] == pytest.approx(198.0, rel=1e-6)
    assert f["err_y_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert f["offset_trim_y_na"] == pytest.approx(-6.0, rel=1e-6)
    assert f["nonlin_y_pct"] < 1e-6
    assert figures(y=(250e3, 0.0))["pass"] == 1 and figures(r=250e3, y=(200e3, 0.0))["pass"] == 0


def test_sample_figures_sat_and_names():
    f = figures(result=predict_trim(_Tables(null=parse_null_state(null_text(500e-9))), 0.0, 0.0))
    assert f["sat"] == 1 and f["null_code"] == 63
    assert list(f) == ["null_code", "c_plus", "c_minus", "code", "sat", "cmp_offset_na",
                       "cmp_offset_minus_na", "offset_untrimmed_na", "r_untrimmed_kohm",
                       "offset_c8_na", "offset_c32_na", "offset_c56_na", "offset_null_c8_na",
                       "offset_null_c32_na", "offset_null_c56_na", "r_kohm", "err_pct", "nonlin_pct",
                       "offset_trim_na", "r_y_kohm", "err_y_pct", "nonlin_y_pct", "offset_trim_y_na",
                       "sat_min_mv", "pass"]


def test_sample_fails_on_error_or_linearity_either_sign():
    for r, ok in ((200e3 * 1.041, 0), (200e3 * 0.959, 0), (200e3 * 1.039, 1), (200e3 * 0.961, 1)):
        assert figures(r=r, i0=0.0)["pass"] == ok
    # 2.5 % of full scale of even-order bend: R on target, linearity fails
    v = np.linspace(-0.2, 0.2, 21)
    i = v / 200e3 * (1 + 0.1 * (v / 0.2) ** 2)
    f = sample_figures(SearchResult(31, 31, 31, False, 32), 0.0, 0.0, (v, i, v / 200e3), sweep(200e3),
                       offsets(), 0.07)
    assert f["nonlin_pct"] > 2 and f["pass"] == 0


def test_sample_figures_bad_input_fails():
    v = np.linspace(-0.2, 0.2, 21)
    result = SearchResult(31, 31, 31, False, 32)
    good = sweep(200e3)
    good_xy = sweep_xy(200e3, 0.0, 200e3, 0.0)
    i = v / 2e5
    i[3] = np.nan
    for bad in ((v[:2], v[:2] / 2e5, v[:2] / 2e5), (v, i, v / 2e5), (v, v / 2e5, i),
                (v * 0.5, v / 2e5, v / 2e5),                 # short of 200 mV
                good):                                       # no Y column
        with pytest.raises(MeasureError):
            sample_figures(result, 0.0, 0.0, bad, good, offsets(), 0.07)
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good_xy, (v * 0.5, v / 2e5), offsets(), 0.07)
    partial = offsets()
    del partial[(56, "null")]
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good_xy, good, partial, 0.07)
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good_xy, good, offsets(), float("nan"))
    without_null = SearchResult(31, 31, 31, False)
    with pytest.raises(MeasureError):
        sample_figures(without_null, 0.0, 0.0, good_xy, good, offsets(), 0.07)


# ---- the driver --------------------------------------------------------------

def _run_module():
    path = Path(__file__).resolve().parents[1] / "benches" / "mc_trim" / "run.py"
    spec = importlib.util.spec_from_file_location("mc_trim_run", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_driver_finds_subckts_and_flags_failed_runs():
    run = _run_module()
    net = "* x\n.subckt far_core XG YG\n.ends\n .SUBCKT Far_Squarer a b\n.ends\n"
    assert run.subckts(net) == {"far_core", "far_squarer"}
    assert "far_null" in run.BLOCKS
    for bad in ("Error: no such vector i(vma)",
                "doAnalyses: iteration limit reached; op simulation(s) aborted",
                "Warning: singular matrix:  check node ina", "tran: Timestep too small"):
        assert run.BAD_RUN.search(bad), bad
    assert run.BAD_RUN.search("Note: Transient op started")
    assert run.BAD_RUN.search("*: no such command available in ngspice")
    for ok in ("nullstate 3 5.5E-07 0 1E-7 -1E-7", "chk 0 3 5.5E-07 9.9E-07",
               "Note: Dynamic gmin stepping completed", "cmp_offset_minus = 1.5E-09"):
        assert not run.BAD_RUN.search(ok), ok


def test_driver_fills_every_placeholder():
    run = _run_module()
    here = run.HERE
    for name, subs in (("measure", {"VDD": "1.62"}),
                       ("predict", {"VDD": "1.62", "NULL": "40", "STEP": "1e-07", "HALF_SPLIT": "2e-08"}),
                       ("check", {"VDD": "1.62", "NULL": "40",
                                  "ROWS": run.repeat_rows(1.62, 40, [30, 31], [31])}),
                       ("sweep", {"VDD": "1.62", "NULL": "40", "NULL_DAC": "40", "CODE": "31"})):
        text = run.fill(name, (here / f"{name}.ctl").read_text(), subs)
        assert "@" not in text and text.rstrip().endswith(f"echo {run.MARK}")
        with pytest.raises(run.BenchError):
            run.fill(name, (here / f"{name}.ctl").read_text(), {})


def test_repeat_rows_set_the_rescaled_null_for_each_code():
    run = _run_module()
    text = run.repeat_rows(1.8, 40, [16], [48, 63])
    # null 40 at code 16 is 39 (100111), at 48 is 41, at 63 is 42: LSB first on vn0..vn5
    rows = text.split('echo "chk')
    assert len(rows) == 4 and "alter vph dc = 0\n" in rows[0] and "alter vph dc = 1.8" in rows[1]
    n16 = [ln for ln in rows[0].splitlines() if ln.startswith("alter vn")]
    assert n16 == [f"alter vn{k} dc = {'1.8' if 39 >> k & 1 else '0'}" for k in range(6)]
    c16 = [ln for ln in rows[0].splitlines() if re.match(r"alter vp\d", ln)]
    assert c16 == [f"alter vp{k} dc = {'1.8' if 16 >> k & 1 else '0'}" for k in range(6)]
    assert 'chk 0 16 $&ia $&ib"' in text and 'chk 1 63 $&ia $&ib"' in text
    assert "@" not in text.replace("$&", "")


def test_steps_sent_to_the_session_hold_no_comment_in_a_block():
    # ngspice in pipe mode runs a '*' line inside a block as a command
    run = _run_module()
    for name in ("predict", "check", "sweep"):
        depth = 0
        for line in (run.HERE / f"{name}.ctl").read_text().splitlines():
            word = line.split()[0] if line.split() else ""
            if word == "*" or word.startswith("*"):
                assert depth == 0, f"{name}.ctl: {line!r}"
            elif word in ("if", "while", "repeat", "foreach", "dowhile"):
                depth += 1
            elif word == "end":
                depth -= 1


def test_driver_copies_cells_and_rig_into_the_run(tmp_path):
    run = _run_module()
    cell = str(run.ROOT / "cells" / "far_null.spice")
    out = run.freeze(tmp_path, ["/elsewhere/header.spice", cell, "kit_cells.spice"])
    assert out == ["/elsewhere/header.spice", "far_null.spice", "kit_cells.spice", "rig.cir"]
    assert (tmp_path / "far_null.spice").read_text() == Path(cell).read_text()
    assert (tmp_path / "rig.cir").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_reads_each_step_and_fails_when_ngspice_ends(tmp_path):
    run = _run_module()
    deck = run.write_deck(tmp_path, "toy.sp", "toy", [], "let x = 2\n" + f"echo {run.MARK}")
    (tmp_path / "toy.sp").write_text(deck.read_text().replace(".control", "V1 a 0 1\nR1 a 0 1k\n.control"))
    session = run.Session(tmp_path, deck)
    try:
        session.step("first")
        out = session.step("second", "op\necho \"chk 0 1 $&x 1e-6\"\n" + f"echo {run.MARK}\n")
        assert parse_rows(out, "chk") == {(0, 1): (2.0, 1e-6)}
        with pytest.raises(run.BenchError, match="error: out of range"):
            session.step("third", "echo \"error: out of range\"\nquit 1\n")
    finally:
        session.close()
