# ============================================================================
# test_noise.py              noise post script: shares and bad input
# ============================================================================
"""Tests of meas/noise.py: known shares, order, units check, and bad input."""
import numpy as np
import pytest

from meas.fit import MeasureError
from meas.noise import read_raw, report


def write_raw(path, devs, freqs=(100.0, 1e3, 1e4), total_scale=1.0, garble=False):
    """devs: {raw name: density at every frequency (A/rtHz)}; the total is the devices' totals' root sum of squares."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(devs)
    parts = (".id", ".1overf", "_thermal", "_1overf")
    total = np.sqrt(sum(v ** 2 for n, v in devs.items() if not n.endswith(parts))) * total_scale
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for k, f in enumerate(freqs):
        vals = [f, total * 1e5, total] + list(devs.values())
        lines.append(f" {k}\t{vals[0]:.12e}")
        lines += [f"\t{v:.12e}" for v in vals[1:]]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace("Values:", "Values:\n 0\tabc", 1)
    path.write_text(text)
    return path


M1 = "onoise.m.xdut.xsq.xmt.msky130_fd_pr__nfet_01v8"
M2 = "onoise.m.xdut.xsa.xto.msky130_fd_pr__nfet_01v8_lvt"


def two_devices(a, b):
    return {M1: a, M1 + ".id": a * 0.6, M1 + ".1overf": a * 0.8,
            M2: b, M2 + ".id": b, M2 + ".1overf": 0.0,
            "onoise_rx": 1e-14, "onoise_rx_thermal": 1e-14, "onoise_rx_1overf": 0.0}


def test_known_shares_and_total(tmp_path):
    p = write_raw(tmp_path / "n.raw", two_devices(3e-12, 4e-12))
    total, rows, blocks, npoly = report(*read_raw(p))
    assert total == pytest.approx(5e-12, rel=1e-4)
    assert rows[0][0] == "xdut.xsa.xto" and rows[0][2] == pytest.approx(0.64, rel=1e-3)
    assert rows[1][0] == "xdut.xsq.xmt" and rows[1][3] == pytest.approx(1.8e-12, rel=1e-6)
    assert npoly == 0


@pytest.mark.parametrize("a,b,first", [(3e-12, 4e-12, "xdut.xsa.xto"), (4e-12, 3e-12, "xdut.xsq.xmt")])
def test_largest_first_in_both_orders(tmp_path, a, b, first):
    total, rows, _, _ = report(*read_raw(write_raw(tmp_path / "n.raw", two_devices(a, b))))
    assert rows[0][0] == first


def test_powers_must_add_up(tmp_path):
    p = write_raw(tmp_path / "n.raw", two_devices(3e-12, 4e-12), total_scale=2.0)
    with pytest.raises(MeasureError):
        report(*read_raw(p))


def test_silent_poly_resistor_fails(tmp_path):
    d = two_devices(3e-12, 4e-12)
    d["onoise_r.xdut.xr1.r0"] = 0.0
    with pytest.raises(MeasureError):
        report(*read_raw(write_raw(tmp_path / "n.raw", d)))


def test_no_point_at_1khz_fails(tmp_path):
    p = write_raw(tmp_path / "n.raw", two_devices(3e-12, 4e-12), freqs=(100.0, 2e3))
    with pytest.raises(MeasureError):
        report(*read_raw(p))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")
    p = write_raw(tmp_path / "n.raw", two_devices(3e-12, 4e-12), garble=True)
    with pytest.raises(MeasureError):
        read_raw(p)
    (tmp_path / "t.raw").write_text("Title: x\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "t.raw")
