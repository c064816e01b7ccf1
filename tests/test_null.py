# ============================================================================
# test_null.py               tests of the null DAC bench's figures
# ============================================================================
import numpy as np
import pytest

from meas import null
from meas.fit import MeasureError

U = 12.5e-9


def ideal(common=0.0):
    """Ammeter currents of an ideal null DAC: I_null = (31.5 - N) u in at XO and out at YO."""
    inull = (31.5 - np.arange(64)) * U
    return -inull - common, inull - common


def test_code_figures_known_answer():
    ix, iy = ideal(common=3e-9)
    # the common mode moves neither the floating current nor its steps
    f = null.code_figures(ix, iy)
    assert f["u_na"] == pytest.approx(12.5)
    assert f["inull_max_na"] == pytest.approx(393.75)
    assert f["inull_min_na"] == pytest.approx(-393.75)
    assert f["step_min_lsb"] == pytest.approx(1.0)
    assert f["step_max_lsb"] == pytest.approx(1.0)
    assert f["mid31_lsb"] == pytest.approx(0.5)
    assert f["mid32_lsb"] == pytest.approx(-0.5)


def test_swapped_outputs_fail():
    ix, iy = ideal()
    with pytest.raises(MeasureError):
        null.code_figures(iy, ix)


@pytest.mark.parametrize("big, small", [(10, 40), (40, 10)])
def test_steps_worst_in_both_orders(big, small):
    inull = (31.5 - np.arange(64)) * U
    inull[big + 1:] -= 0.3 * U
    inull[small + 1:] += 0.2 * U
    ix, iy = -inull, inull
    f = null.code_figures(ix, iy)
    u = (inull[0] - inull[-1]) / 63
    assert f["step_max_lsb"] == pytest.approx(1.3 * U / u)
    assert f["step_min_lsb"] == pytest.approx(0.8 * U / u)


@pytest.mark.parametrize("bad", ["short", "sentinel", "nan"])
def test_code_sweep_garbled_fails(bad):
    ix, iy = ideal()
    if bad == "short":
        ix, iy = ix[:63], iy[:63]
    elif bad == "sentinel":
        iy[5] = -1e30
    else:
        ix[7] = np.nan
    with pytest.raises(MeasureError):
        null.code_figures(ix, iy)


@pytest.mark.parametrize("where", [0, 17])
def test_rout_least_in_both_orders(where):
    y = np.full(18, 1e-10)
    y[where] = 2e-9
    assert null.rout_figure(y) == pytest.approx(0.5)


@pytest.mark.parametrize("y", [np.full(17, 1e-10), np.r_[np.full(17, 1e-10), 0.0],
                               np.r_[np.full(17, 1e-10), -1e30]])
def test_rout_garbled_fails(y):
    with pytest.raises(MeasureError):
        null.rout_figure(y)


def load(t, taus, base=1e-6):
    """Diode current: code 31 until 2 us, 32 (u lower) until 6 us, 31 again; exponential settling."""
    i = np.full(t.size, base)
    up = (t > 2e-6) & (t <= 6e-6)
    i[up] = base - U + U * np.exp(-(t[up] - 2e-6) / taus[0])
    down = t > 6e-6
    i[down] = base - U * np.exp(-(t[down] - 6e-6) / taus[1])
    return i


@pytest.mark.parametrize("taus", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_settle_known_answer_both_edges(taus):
    t = np.linspace(0, 10e-6, 20001)
    s = null.settle_figure(t, load(t, taus), 2e-6, 6e-6, 10e-6, 1e-6, 1e-6 - U, U)
    assert s == pytest.approx(100e-9 * np.log(4) * 1e6, abs=1e-3)


def test_settle_missing_edge_fails():
    t = np.linspace(0, 10e-6, 20001)
    i = np.full(t.size, 1e-6)
    with pytest.raises(MeasureError):
        null.settle_figure(t, i, 2e-6, 6e-6, 10e-6, 1e-6, 1e-6 - U, U)


def write_pairs(path, *cols):
    n = len(cols[0])
    with open(path, "w") as f:
        for k in range(n):
            f.write(" ".join(f"{k:.6e} {c[k]:.10e}" for c in cols) + "\n")


def run_dir(tmp_path):
    ix, iy = ideal()
    write_pairs(tmp_path / "codes.txt", ix, iy)
    write_pairs(tmp_path / "rout.txt", np.full(18, 2.5e-10))
    t = np.linspace(0, 10e-6, 20001)
    i = load(t, (50e-9, 50e-9))
    with open(tmp_path / "tran.txt", "w") as f:
        for a, b in zip(t, i):
            f.write(f"{a:.9e} {a:.9e} {a:.9e} {b:.12e}\n")
    sc = [0.85e-6, 100e-9, -0.5 * U, -0.5 * U, 2 * 31.5 * 0.86 * U, -2 * 31.5 * 0.86 * U,
          2 * 31.5 * 1.14 * U, -2 * 31.5 * 1.14 * U, 0.086e-6, 0.114e-6, 2e-6, 6e-6, 10e-6, 1e-6, 1e-6 - U]
    write_pairs(tmp_path / "scalars.txt", sc)
    return tmp_path


def test_figures_from_files(tmp_path):
    f = null.figures(str(run_dir(tmp_path)))
    assert f["u_na"] == pytest.approx(12.5)
    assert f["rout_min_gohm"] == pytest.approx(4.0)
    assert f["idd_ua"] == pytest.approx(0.95)
    assert f["ibn_na"] == pytest.approx(100.0)
    assert f["yo32_dump_lsb"] == pytest.approx(-0.5)
    assert f["u_scale"] == pytest.approx(1.0)
    assert f["settle_us"] == pytest.approx(50e-9 * np.log(4) * 1e6, abs=1e-3)


@pytest.mark.parametrize("name", ["codes.txt", "rout.txt", "scalars.txt", "tran.txt"])
def test_missing_file_fails(tmp_path, name):
    d = run_dir(tmp_path)
    (d / name).unlink()
    with pytest.raises(MeasureError):
        null.figures(str(d))


def test_unmeasured_scalar_fails(tmp_path):
    d = run_dir(tmp_path)
    text = (d / "scalars.txt").read_text().splitlines()
    text[1] = "1.0e+00 -1.0000000000e+30"
    (d / "scalars.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        null.figures(str(d))


def test_garbled_line_fails(tmp_path):
    d = run_dir(tmp_path)
    with open(d / "rout.txt", "a") as f:
        f.write("17 x\n")
    with pytest.raises(MeasureError):
        null.figures(str(d))
