# ============================================================================
# test_loops.py              tests of the loop-gain post script
# ============================================================================
"""Tests of meas/loops.py: the double-injection algebra, margins of known loops, worst picks, bad input."""
import math

import numpy as np
import pytest

from meas.fit import MeasureError
from meas.loops import figures, loop_gain, main, margins

F = np.logspace(2, 10, 161)


def poles(f, a0, ps):
    s = 2j * math.pi * f
    t = a0 * np.ones_like(s)
    for p in ps:
        t = t / (1 + s / (2 * math.pi * p))
    return t


def write(path, f, z, garble=False):
    rows = [f"{a:.12e} {b.real:.12e} {b.imag:.12e}" for a, b in zip(f, z)]
    if garble:
        rows[3] = "1e3 abc 0"
    path.write_text("\n".join(rows) + "\n")


def write_probe(d, name, bias, t, zo_zi):
    """Tv and Ti of a loop T = A Zi/(Zi + Zo), with the ratio Zo/Zi given."""
    a = t * (1 + zo_zi)
    write(d / f"{name}_{bias}_tv.txt", F, a + zo_zi)
    write(d / f"{name}_{bias}_ti.txt", F, (1 + a) / zo_zi)


def test_double_injection_known_answer():
    a = np.array([100.0, 30 - 40j, -2 + 1j])
    zi = np.array([1e6, 2e5 - 1e5j, 1e3j])
    zo = np.array([5e4, 1e5 + 3e4j, 7e2])
    tv = a + zo / zi
    ti = (1 + a) * zi / zo
    assert np.allclose(loop_gain(tv, ti), a * zi / (zi + zo), rtol=1e-12)
    # the voltage ratio alone is off where the driver's impedance is not small against the load's
    assert abs(tv[0] - a[0] * zi[0] / (zi[0] + zo[0])) > 4


def test_two_pole_45_deg():
    # T = A0/((1 + s/p1)(1 + s/p2)) with A0 p1 = sqrt(2) p2: unity gain at p2, 45 deg (within 0.1 for A0 = 1e5)
    p2 = 1e7
    pm, gm, bound, fc = margins(F, poles(F, 1e5, [math.sqrt(2) * p2 / 1e5, p2]))
    assert pm == pytest.approx(45.0, abs=0.1)
    assert fc == pytest.approx(p2, rel=0.01)
    assert bound    # two poles never reach -180 deg


def test_three_poles_margins():
    # T = 4/(1 + s/p)^3: -180 deg at sqrt(3) p where |T| = 1/2 (GM 6.02 dB); unity at w = sqrt(4^(2/3) - 1)
    w = math.sqrt(4 ** (2 / 3) - 1)
    pm, gm, bound, fc = margins(F, poles(F, 4.0, [1e6, 1e6, 1e6]))
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(w)), abs=0.2)   # 20 points a decade
    assert gm == pytest.approx(20 * math.log10(2), abs=0.05)
    assert not bound
    assert fc == pytest.approx(w * 1e6, rel=0.01)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        margins(F, -poles(F, 1e3, [1e3, 1e7]))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        margins(F, poles(F, 1e12, [1e2]))      # still above 1 at 10 GHz
    with pytest.raises(MeasureError):
        margins(F, poles(F, 0.5, [1e6]))       # never above 1


def test_worst_bias_and_loop(tmp_path):
    good = poles(F, 1e4, [1e3, 1e8])           # ~84 deg
    poor = poles(F, 1e4, [1e3, 1e7])           # ~52 deg
    for order in ((good, poor), (poor, good)):
        write_probe(tmp_path, "sa", "0", order[0], 0.3)
        write_probe(tmp_path, "sa", "p150", order[1], 0.3)
        write_probe(tmp_path, "aa", "0", good, 2.0)
        write_probe(tmp_path, "aa", "p150", good, 2.0)
        out = figures(tmp_path, loops=("sa", "aa"), biases=("0", "p150"))
        pm_poor = margins(F, poor)[0]
        pm_good = margins(F, good)[0]
        assert pm_poor < pm_good - 20
        assert out["pm_sa_deg"] == pytest.approx(pm_poor, abs=1e-6)
        assert out["pm_aa_deg"] == pytest.approx(pm_good, abs=1e-6)
        assert out["loop_pm_deg"] == pytest.approx(pm_poor, abs=1e-6)


def test_missing_garbled_mismatched(tmp_path):
    t = poles(F, 1e4, [1e3, 1e7])
    write_probe(tmp_path, "sa", "0", t, 0.3)
    with pytest.raises(MeasureError):
        figures(tmp_path, loops=("sa", "sb"), biases=("0",))
    write(tmp_path / "sa_0_ti.txt", F, (1 + t * 1.3) / 0.3, garble=True)
    with pytest.raises(MeasureError):
        figures(tmp_path, loops=("sa",), biases=("0",))
    write(tmp_path / "sa_0_ti.txt", F * 1.1, (1 + t * 1.3) / 0.3)
    with pytest.raises(MeasureError):
        figures(tmp_path, loops=("sa",), biases=("0",))


def test_main(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    t = poles(F, 1e4, [1e3, 1e7])
    write_probe(tmp_path, "gate", "0", t, 0.1)
    write(tmp_path / "ref_0_t.txt", F, t)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--loops", "gate", "--biases", "0", "--ref", "ref"]) == 0
    assert "pm_dev_deg = " in capsys.readouterr().out
    write(tmp_path / "ref_0_t.txt", F, poles(F, 1e4, [1e3, 2e7]))   # a reference 2 poles apart
    assert main(["--loops", "gate", "--biases", "0", "--ref", "ref"]) == 1
    assert main([]) == 1                                            # the core's loops are missing
