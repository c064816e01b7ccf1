# ============================================================================
# test_mc_trim.py            tests of the mismatch trim bench's figures
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.fit import MeasureError
from meas.mc_trim import (check_null_repeat, check_repeat, null_code, offset_at_zero, parse_figure,
                          parse_null, parse_null_rows, parse_rows, parse_tables, sample_figures,
                          sat_margin, trim_result)
from meas.search import SearchResult

IREF = 1e-6
UNIT = 12.5e-9       # the null's step
COMMON = 1e-6        # a current on both inputs, which the difference removes


# ---- synthetic rows ----------------------------------------------------------

def resistor_rows(r_of_code, offset=0.0, v=0.2):
    """Rows (I_INA, I_INB) of an ideal resistor R(code) at +-v with an offset current, as the steering
    delivers them: search +: YO's current v/R + offset on INA, IREF on INB; search -: YO sinks
    v/R - offset from INA, which IREF also feeds; nothing on INB."""
    plus = [(v / r_of_code(c) + offset, IREF) for c in range(64)]
    minus = [(IREF - (v / r_of_code(c) - offset), 0.0) for c in range(64)]
    return plus, minus


def r_lin(c):
    # R falls with the code; 200 kOhm between codes 31 and 32 (current crosses 1 uA at code 31.5)
    return 0.2 / (1e-6 + (c - 31.5) * 5e-9)


def table_text(rows, tag="tab"):
    plus, minus = rows
    lines = [f"{tag} 0 {c} {plus[c][0]:.6e} {plus[c][1]:.6e}" for c in range(64)]
    lines += [f"{tag} 1 {c} {minus[c][0]:.6e} {minus[c][1]:.6e}" for c in range(64)]
    return "\n".join(lines) + "\n"


def tables(r_of_code, offset=0.0):
    return parse_tables(table_text(resistor_rows(r_of_code, offset)))


def null_text(offset, unit=UNIT, tag="ntab"):
    """Null rows at v = 0: YO's offset plus the null's (31.5 - n) * unit on INA, nothing on INB."""
    return "".join(f"{tag} {n} {offset + (31.5 - n) * unit:.6e} 0\n" for n in range(64))


def sweep(r, i0=0.0, span=0.2, points=21):
    v = np.linspace(-span, span, points)
    return v, v / r + i0


def offsets(i0_reset=(200e-9, 250e-9, 300e-9), i0_null=(-30e-9, 5e-9, 40e-9)):
    out = {}
    for c, a, b in zip((8, 32, 56), i0_reset, i0_null):
        out[(c, "reset")] = sweep(200e3, a, span=0.02, points=2)
        out[(c, "null")] = sweep(200e3, b, span=0.02, points=2)
    return out


# ---- run 1: the null table ---------------------------------------------------

def test_parse_null_round_trip():
    d, rows = parse_null("noise\n" + null_text(40e-9) + "cmp_offset_minus = 1e-9\n")
    assert d[0] == pytest.approx(40e-9 + 31.5 * UNIT, rel=1e-5)
    assert d[32] == pytest.approx(40e-9 - 0.5 * UNIT, rel=1e-5)
    assert rows[63] == pytest.approx((40e-9 - 31.5 * UNIT, 0.0))


def test_null_difference_subtracts_inb():
    text = "".join(f"ntab {n} {COMMON + (31.5 - n) * UNIT:.6e} {COMMON:.6e}\n" for n in range(64))
    d, _ = parse_null(text)
    assert d[0] == pytest.approx(31.5 * UNIT, rel=1e-5)


def test_parse_null_missing_repeated_or_garbled_fails():
    text = null_text(0.0)
    lines = text.splitlines()
    with pytest.raises(MeasureError):
        parse_null("\n".join(lines[:-1]))                    # code 63 missing
    with pytest.raises(MeasureError):
        parse_null("\n".join(lines[1:]))                     # code 0 missing
    with pytest.raises(MeasureError):
        parse_null(text + lines[12] + "\n")                  # a row twice
    with pytest.raises(MeasureError):
        parse_null(text.replace(lines[7], "ntab 7 nan 0"))
    with pytest.raises(MeasureError):
        parse_null(text.replace(lines[7], "ntab 7 1e-7"))     # a short row
    with pytest.raises(MeasureError):
        parse_null(text.replace(lines[7], "ntab 64 1e-7 0"))
    with pytest.raises(MeasureError):
        parse_null(text.replace(lines[7], "ntab 7.5 1e-7 0"))
    with pytest.raises(MeasureError):
        parse_null("")


def test_null_table_rising_with_the_code_fails():
    with pytest.raises(MeasureError):
        parse_null(null_text(0.0, unit=-UNIT))


def test_null_code_known_answers_and_threshold_sign():
    # 31.5 + offset/UNIT, truncated: the last code whose d stays above the threshold
    assert null_code(parse_null(null_text(0.0)), 0.0) == 31
    assert null_code(parse_null(null_text(100e-9)), 0.0) == 39
    assert null_code(parse_null(null_text(-100e-9)), 0.0) == 23
    # a comparator that wants 2 units more on INA stops 2 codes earlier
    assert null_code(parse_null(null_text(100e-9)), 2 * UNIT) == 37
    assert null_code(parse_null(null_text(100e-9)), -2 * UNIT) == 41
    # beyond the reach: the rails
    assert null_code(parse_null(null_text(500e-9)), 0.0) == 63
    assert null_code(parse_null(null_text(-500e-9)), 0.0) == 0


def test_null_repeat():
    t = parse_null(null_text(60e-9))
    n = 36
    a, b = t[1][n]
    same = f"nchk {n} {a:.6e} {b:.6e}\n"
    check_null_repeat(same, t, n)
    with pytest.raises(MeasureError):
        check_null_repeat(f"nchk {n} {a + 1e-9:.6e} {b:.6e}\n", t, n)
    with pytest.raises(MeasureError):
        check_null_repeat("", t, n)                          # missing
    with pytest.raises(MeasureError):
        check_null_repeat(same + same, t, n)                 # twice
    with pytest.raises(MeasureError):
        check_null_repeat(same, t, n + 1)                    # another code


# ---- run 2: the search tables ------------------------------------------------

def test_parse_tables_round_trip_and_differences():
    t = parse_tables("noise line\n" + table_text(resistor_rows(r_lin, offset=30e-9)) + "x = 1e-9\n")
    d_plus, d_minus, rows = t
    # search +: d = I(YO) - IREF, rising with the code; search -: d = IREF - |I|, falling with it
    assert d_plus[10] == pytest.approx(0.2 / r_lin(10) + 30e-9 - IREF, rel=1e-5)
    assert d_minus[10] == pytest.approx(IREF - 0.2 / r_lin(10) + 30e-9, rel=1e-5)
    assert d_plus[0] < 0 < d_plus[63] and d_minus[0] > 0 > d_minus[63]
    assert rows[(0, 5)][1] == pytest.approx(IREF)


def test_parse_tables_missing_repeated_or_garbled_fails():
    text = table_text(resistor_rows(r_lin))
    lines = text.splitlines()
    with pytest.raises(MeasureError):
        parse_tables("\n".join(lines[:-1]))                  # code 63 of search - missing
    with pytest.raises(MeasureError):
        parse_tables(text + lines[5] + "\n")                 # a row twice
    with pytest.raises(MeasureError):
        parse_tables(text.replace(lines[7], "tab 0 7 nan 1e-6"))
    with pytest.raises(MeasureError):
        parse_tables(text.replace(lines[7], "tab 0 7 8e-7"))  # a short row
    with pytest.raises(MeasureError):
        parse_tables(text.replace(lines[7], "tab 0 64 8e-7 1e-6"))
    with pytest.raises(MeasureError):
        parse_tables("")


def test_parse_figure_once_only():
    assert parse_figure("x\ncmp_offset = -2.5E-09\n", "cmp_offset") == pytest.approx(-2.5e-9)
    for bad in ("", "cmp_offset = \n", "cmp_offset = abc\n", "cmp_offset = 1\ncmp_offset = 2\n",
                "cmp_offset = inf\n"):
        with pytest.raises(MeasureError):
            parse_figure(bad, "cmp_offset")


def test_offset_currents_cancel_in_the_mean():
    # the offset the null leaves, +-40 nA, moves c+ and c- apart, not the mean
    r = trim_result(tables(r_lin), 0.0, 0.0, 32)
    assert (r.c_plus, r.c_minus, r.code) == (31, 31, 31)
    for off in (40e-9, -40e-9):
        r = trim_result(tables(r_lin, offset=off), 0.0, 0.0, 32)
        assert abs(r.c_plus - r.c_minus) >= 14 and r.code in (31, 32)
    # a positive offset makes search + read more current, so c+ falls
    r = trim_result(tables(r_lin, offset=40e-9), 0.0, 0.0, 32)
    assert r.c_plus < r.c_minus


def test_comparator_offset_sign():
    # D = +20 nA at both operating points: search + keeps codes up to 20 nA above IREF (c+ up 4 codes
    # at 5 nA a code), search - keeps codes whose current is up to 20 nA under IREF only (c- down 4)
    r = trim_result(tables(r_lin), 20e-9, 20e-9, 32)
    assert (r.c_plus, r.c_minus, r.code) == (35, 27, 31)
    r = trim_result(tables(r_lin), -20e-9, -20e-9, 32)
    assert (r.c_plus, r.c_minus, r.code) == (27, 35, 31)
    # thresholds unequal between the two operating points: half their difference stays
    r = trim_result(tables(r_lin), 20e-9, 0.0, 32)
    assert (r.c_plus, r.c_minus, r.code) == (35, 31, 33)


def test_null_at_a_rail_raises_sat():
    assert not trim_result(tables(r_lin), 0.0, 0.0, 31).sat
    for n in (0, 63):
        r = trim_result(tables(r_lin), 0.0, 0.0, n)
        assert r.sat and r.null_code == n and r.code == 31


# ---- run 3: repeat, offsets, margins -----------------------------------------

def test_repeat_check():
    t = tables(r_lin, offset=-30e-9)
    rows = t[2]
    code = 40
    (a0, b0), (a1, b1) = rows[(0, code)], rows[(1, code)]
    same = f"chk 0 {code} {a0:.6e} {b0:.6e}\nchk 1 {code} {a1:.6e} {b1:.6e}\n"
    check_repeat(same, t, code)
    moved = f"chk 0 {code} {a0:.6e} {b0:.6e}\nchk 1 {code} {a1:.6e} {b1 + 1e-9:.6e}\n"
    with pytest.raises(MeasureError):
        check_repeat(moved, t, code)
    with pytest.raises(MeasureError):
        check_repeat(same.splitlines()[0], t, code)     # one phase missing
    with pytest.raises(MeasureError):
        check_repeat(same, t, code + 1)                 # another code


def test_rows_of_other_tags_are_ignored():
    assert parse_rows("chk 0 1 1e-6 1e-6\nntab 3 1e-7 0\n", "tab") == {}
    assert parse_null_rows("nchk 3 1e-7 0\ntab 0 1 1e-6 1e-6\n", "ntab") == {}


def test_node_listing_is_not_a_null_row():
    # a transient's initial solution lists node nul; only the table's tag is read
    text = null_text(0.0) + "nul                                5.70606e-09\n"
    assert len(parse_null(text)[0]) == 64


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

def figures(r=204e3, i0=10e-9, untrimmed=(190e3, 280e-9), result=None, offs=None, sat=0.072):
    result = result or trim_result(tables(r_lin), 1.5e-9, -2.5e-9, 44)
    return sample_figures(result, 1.5e-9, -2.5e-9, sweep(r, i0), sweep(*untrimmed),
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


def test_sample_figures_sat_and_names():
    f = figures(result=trim_result(tables(r_lin), 0.0, 0.0, 63))
    assert f["sat"] == 1 and f["null_code"] == 63
    assert list(f) == ["null_code", "c_plus", "c_minus", "code", "sat", "cmp_offset_na",
                       "cmp_offset_minus_na", "offset_untrimmed_na", "r_untrimmed_kohm",
                       "offset_c8_na", "offset_c32_na", "offset_c56_na", "offset_null_c8_na",
                       "offset_null_c32_na", "offset_null_c56_na", "r_kohm", "err_pct", "nonlin_pct",
                       "offset_trim_na", "sat_min_mv", "pass"]


def test_sample_fails_on_error_or_linearity_either_sign():
    for r, ok in ((200e3 * 1.041, 0), (200e3 * 0.959, 0), (200e3 * 1.039, 1), (200e3 * 0.961, 1)):
        assert figures(r=r, i0=0.0)["pass"] == ok
    # 2.5 % of full scale of even-order bend: R on target, linearity fails
    v = np.linspace(-0.2, 0.2, 21)
    i = v / 200e3 * (1 + 0.1 * (v / 0.2) ** 2)
    f = sample_figures(trim_result(tables(r_lin), 0.0, 0.0, 32), 0.0, 0.0, (v, i), sweep(200e3),
                       offsets(), 0.07)
    assert f["nonlin_pct"] > 2 and f["pass"] == 0


def test_sample_figures_bad_input_fails():
    v = np.linspace(-0.2, 0.2, 21)
    result = trim_result(tables(r_lin), 0.0, 0.0, 32)
    good = sweep(200e3)
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, (v[:2], v[:2] / 2e5), good, offsets(), 0.07)
    i = v / 2e5
    i[3] = np.nan
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, (v, i), good, offsets(), 0.07)
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, (v * 0.5, v / 2e5), good, offsets(), 0.07)   # short of 200 mV
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good, (v * 0.5, v / 2e5), offsets(), 0.07)
    partial = offsets()
    del partial[(56, "null")]
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good, good, partial, 0.07)
    with pytest.raises(MeasureError):
        sample_figures(result, 0.0, 0.0, good, good, offsets(), float("nan"))
    without_null = SearchResult(31, 31, 31, False)
    with pytest.raises(MeasureError):
        sample_figures(without_null, 0.0, 0.0, good, good, offsets(), 0.07)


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
    for ok in ("ntab 3 5.5E-07 0", "tab 0 3 5.5E-07 9.9E-07", "Note: Dynamic gmin stepping completed",
               "cmp_offset_minus = 1.5E-09"):
        assert not run.BAD_RUN.search(ok), ok


def test_driver_fills_every_placeholder(tmp_path):
    run = _run_module()
    here = run.HERE
    for name, subs in (("null", {"VDD": "1.62"}), ("tables", {"VDD": "1.62", "NULL": "40"}),
                       ("sweep", {"VDD": "1.62", "NULL": "40", "CODE": "31"})):
        deck = run.write_deck(tmp_path, name + ".sp", "t", [], (here / f"{name}.ctl").read_text(), subs)
        assert "@" not in deck.read_text()
        with pytest.raises(run.BenchError):
            run.write_deck(tmp_path, name + ".sp", "t", [], (here / f"{name}.ctl").read_text(), {})


def test_driver_copies_cells_and_rig_into_the_run(tmp_path):
    run = _run_module()
    cell = str(run.ROOT / "cells" / "far_null.spice")
    out = run.freeze(tmp_path, ["/elsewhere/header.spice", cell, "kit_cells.spice"])
    assert out == ["/elsewhere/header.spice", "far_null.spice", "kit_cells.spice", "rig.cir"]
    assert (tmp_path / "far_null.spice").read_text() == Path(cell).read_text()
    assert (tmp_path / "rig.cir").exists()
