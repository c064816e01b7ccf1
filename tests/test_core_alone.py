# ============================================================================
# test_core_alone.py         tests of the core_alone post script
# ============================================================================
"""meas/core_alone.py: known answers, the bisection's check, and missing or garbled files."""
import numpy as np
import pytest

from meas import core_alone
from meas.fit import MeasureError


def write_sweep(folder, v, i):
    """diff.txt as ngspice's wrdata writes two vectors: (sweep, V) and (sweep, I) column pairs."""
    sweep = np.linspace(-0.2, 0.2, len(v))
    rows = [f"{s:.6e} {a:.9e} {s:.6e} {b:.9e}" for s, a, b in zip(sweep, v, i)]
    (folder / "diff.txt").write_text("\n".join(rows) + "\n")


def write_bisection(folder, io=1e-6, rk=200.0):
    (folder / "bisect.txt").write_text(f"{io:.6e} {rk:.6f}\n")


def pins(r, offset=0.0, cubic=0.0, points=41):
    """Pin voltage and current into X of a resistor r driven +-200 mV: I = V/r (1 + cubic (V/0.2)^2) + offset."""
    v = np.linspace(-0.2, 0.2, points)
    return v, v / r * (1 + cubic * (v / 0.2) ** 2) + offset


def test_plain_resistor_known_answer(tmp_path):
    write_bisection(tmp_path, io=0.963e-6, rk=200.02)
    write_sweep(tmp_path, *pins(200e3, offset=2e-9))
    f = core_alone.figures(str(tmp_path))
    assert f["io_ua"] == pytest.approx(0.963, rel=1e-6)
    assert f["r_bisect_kohm"] == pytest.approx(200.02, rel=1e-6)
    assert f["r_kohm"] == pytest.approx(200.0, rel=1e-4)
    assert f["offset_na"] == pytest.approx(2.0, rel=1e-3)
    assert f["nonlin_pct"] < 1e-4


def test_half_the_resistance_and_the_sign_of_the_offset(tmp_path):
    write_bisection(tmp_path)
    write_sweep(tmp_path, *pins(100e3, offset=-5e-9))
    f = core_alone.figures(str(tmp_path))
    assert f["r_kohm"] == pytest.approx(100.0, rel=1e-4)
    assert f["offset_na"] == pytest.approx(-5.0, rel=1e-3)


def test_cubic_bend_known_answer(tmp_path):
    # x + a x^3 on 41 points: least-squares slope near 1 + 3a/5, largest deviation at the ends
    a = 0.02
    write_bisection(tmp_path)
    v, i = pins(200e3, cubic=a)
    write_sweep(tmp_path, v, i)
    f = core_alone.figures(str(tmp_path))
    x = v / 0.2
    g = np.polyfit(x, x + a * x**3, 1)[0]
    expected = np.max(np.abs(x + a * x**3 - g * x)) / (1 + a) * 100
    assert f["nonlin_pct"] == pytest.approx(expected, rel=1e-3)
    assert 0.5 < f["nonlin_pct"] < 1.0


def test_a_missed_200k_is_printed_for_its_row(tmp_path):
    # the deck could not reach 200 kOhm: its two-point R is reported as it is, not dropped
    write_bisection(tmp_path, io=2.2e-6, rk=215.0)
    write_sweep(tmp_path, *pins(215e3))
    f = core_alone.figures(str(tmp_path))
    assert f["r_bisect_kohm"] == pytest.approx(215.0) and f["io_ua"] == pytest.approx(2.2)


@pytest.mark.parametrize("text", ["", "1e-6\n", "1e-6 200 3\n", "one two\n", "0 200\n", "-1e-6 200\n",
                                  "1e-6 nan\n"])
def test_garbled_bisection_file_fails(tmp_path, text):
    (tmp_path / "bisect.txt").write_text(text)
    write_sweep(tmp_path, *pins(200e3))
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))
    write_bisection(tmp_path)
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))


def test_short_or_narrow_sweep_fails(tmp_path):
    write_bisection(tmp_path)
    write_sweep(tmp_path, *pins(200e3, points=11))
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))
    v, i = pins(200e3)
    write_sweep(tmp_path, v / 2, i / 2)
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    write_bisection(tmp_path)
    (tmp_path / "diff.txt").write_text("0 0.1 0 1e-6\n0 0.2 0\n")
    with pytest.raises(MeasureError):
        core_alone.figures(str(tmp_path))


def test_main_prints_figures_and_fails_without_a_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert core_alone.main() == 2
    write_bisection(tmp_path)
    write_sweep(tmp_path, *pins(200e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_alone.main() == 0
    out = capsys.readouterr().out
    assert "nonlin_pct = " in out and "r_kohm = 200" in out
