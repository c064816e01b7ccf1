# ============================================================================
# test_core_ac.py            tests of the core_ac post script
# ============================================================================
"""Tests of meas/core_ac.py: band deviation, 1 dB point and phase margin on known admittances."""
import math

import numpy as np
import pytest

from meas.core_ac import band_dev_db, f_1db, figures, phase_margin, read_complex
from meas.fit import MeasureError

F = np.logspace(2, 8, 241)


def one_pole(g=5e-6, fp=2e6):
    return g / (1 + 1j * F / fp)


def test_one_pole_known_answers():
    y = one_pole()
    # |Y| at 200 kHz of a 2 MHz pole: 10 log10(1 + 0.01) dB below DC
    # (the last sweep point under 200 kHz sits a little below it)
    assert band_dev_db(F, y) == pytest.approx(10 * math.log10(1.01), rel=2e-2)
    # 1 dB point: |1 + j f/fp| = 10^(1/20)
    assert f_1db(F, y) == pytest.approx(2e6 * math.sqrt(10 ** 0.1 - 1), rel=2e-2)
    # crossing with 2 pi f 1 pF: solve g/sqrt(1+(f/fp)^2) = 2 pi f C
    g, fp, c = 5e-6, 2e6, 1e-12
    f = [x for x in np.logspace(5, 7, 200001) if g / math.sqrt(1 + (x / fp) ** 2) <= 2 * math.pi * x * c][0]
    pm = 90 - math.degrees(math.atan(f / fp))
    assert phase_margin(F, y) == pytest.approx(pm, abs=0.3)


def test_phase_margin_sign_and_factor():
    lag = phase_margin(F, one_pole(fp=0.8e6))
    lead = phase_margin(F, np.conj(one_pole(fp=0.8e6)))
    assert lag < 60 < lead
    # a pure conductance: 90 deg
    assert phase_margin(F, np.full(F.shape, 5e-6 + 0j)) == pytest.approx(90.0, abs=1e-6)


def test_worst_of_biases_both_orders(tmp_path):
    def write(name, y):
        with open(tmp_path / name, "w") as f:
            for fr, v in zip(F, y):
                f.write(f"{fr} {v.real} {v.imag}\n")
    slow, fast = one_pole(fp=1e6), one_pole(fp=5e6)
    write("y_0.txt", fast)
    write("y_p150.txt", slow)
    write("y_m150.txt", fast)
    a = figures(tmp_path)
    write("y_p150.txt", fast)
    write("y_m150.txt", slow)
    b = figures(tmp_path)
    assert a == pytest.approx(b)
    assert a["pm_deg"] == pytest.approx(phase_margin(F, slow))
    assert a["y_dev_db"] == pytest.approx(band_dev_db(F, slow))


def test_bad_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_complex(tmp_path / "missing.txt")
    p = tmp_path / "short.txt"
    p.write_text("1 2 3\n")
    with pytest.raises(MeasureError):
        read_complex(p)
    p.write_text("\n".join("1 x 3" for _ in range(20)))
    with pytest.raises(MeasureError):
        read_complex(p)
    with pytest.raises(MeasureError):  # never meets 2 pi f C inside the sweep
        phase_margin(F[:50], one_pole()[:50])
    with pytest.raises(MeasureError):  # sweep stops short of the band
        band_dev_db(F[F < 1e5], one_pole()[F < 1e5])
