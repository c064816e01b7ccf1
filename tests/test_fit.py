# ============================================================================
# test_fit.py                tests of the line fits
# ============================================================================
"""Tests of meas/fit.py: known answers, the source-impedance trap, and bad input."""
import numpy as np
import pytest

from meas.fit import MeasureError, line_fit, read_columns


def divider(r, rs=1e3, vcm=0.9, steps=9, span=0.2):
    """A plain resistor r between two sources +-v/2 each behind rs: returns pin voltage and current."""
    vs = np.linspace(-span, span, steps)
    i = vs / (r + 2 * rs)
    vpin = vs - 2 * rs * i
    return vpin, i


def test_plain_200k_fits_200k_at_the_pins_not_202k():
    v, i = divider(200e3)
    r, i0, nl = line_fit(v, i)
    assert r == pytest.approx(200e3, rel=1e-6)
    assert abs(i0) < 1e-15 and nl < 1e-9


def test_fit_against_source_voltage_would_read_202k():
    # the trap R8 names: the sources' voltages include 2 x 1 kOhm
    vs = np.linspace(-0.2, 0.2, 9)
    r, _, _ = line_fit(vs, vs / 202e3)
    assert r == pytest.approx(202e3, rel=1e-6)


def test_sign_and_factor_two():
    v, i = divider(100e3)
    r, _, _ = line_fit(v, -i)
    assert r == pytest.approx(-100e3, rel=1e-6)


def test_cubic_nonlinearity_known_answer():
    v = np.linspace(-0.2, 0.2, 401)
    i = v / 200e3 * (1 + 0.05 * (v / 0.2) ** 2)
    r, _, nl = line_fit(v, i)
    # best-fit line of x + a x^3 on [-1, 1] (uniform): slope 1 + 3a/5; largest deviation at the ends
    a = 0.05
    g = 1 + 3 * a / 5
    dev_end = abs((1 + a) - g)
    dev_mid = max(abs(x + a * x**3 - g * x) for x in np.linspace(0, 1, 2001))
    # 401 discrete points shift the least-squares line slightly from the continuous answer
    assert nl == pytest.approx(max(dev_end, dev_mid) / (1 + a), rel=0.05)
    assert r == pytest.approx(200e3 / g, rel=2e-3)


def test_span_selects_points_and_requires_reach():
    v = np.linspace(-0.3, 0.3, 61)
    i = v / 200e3 + 1e-6 * (np.abs(v) > 0.2)
    r, _, nl = line_fit(v, i, span=0.2)
    assert r == pytest.approx(200e3, rel=1e-6) and nl < 1e-9
    with pytest.raises(MeasureError):
        line_fit(v[np.abs(v) < 0.1], i[np.abs(v) < 0.1], span=0.2)


@pytest.mark.parametrize("v,i", [([], []), ([0.1, 0.2], [1e-6, 2e-6]), ([0.1, 0.1, 0.1], [1, 2, 3]),
                                 ([0, 0.1, float("nan")], [0, 1, 2]), ([0, 0.1, 0.2], [0, 1])])
def test_bad_input_fails(v, i):
    with pytest.raises(MeasureError):
        line_fit(v, i)


def test_read_columns(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" 0 1.0 0 2.0\n 1 3.0 1 4.0\n")
    a, b = read_columns(p, 2)
    assert list(a) == [1.0, 3.0] and list(b) == [2.0, 4.0]
    p.write_text(" 0 1.0 0\n")
    with pytest.raises(MeasureError):
        read_columns(p, 2)
    p.write_text(" 0 x 0 2\n")
    with pytest.raises(MeasureError):
        read_columns(p, 2)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", 2)
    p.write_text("")
    with pytest.raises(MeasureError):
        read_columns(p, 2)
