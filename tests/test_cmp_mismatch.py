# ============================================================================
# test_cmp_mismatch.py       comparator thresholds record
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cmp_mismatch as cm  # noqa: E402

CORNER = "ff_1v98_0C"


def write_sample(folder: Path, k: int, log: str, cmp_log: str | None = None) -> None:
    d = folder / f"{CORNER}_sample_{k}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    if cmp_log is not None:
        (d / "cmp.log").write_text(cmp_log)


# ---- figures -----------------------------------------------------------------

def test_figure():
    text = "off_c8_na = 3\ncmp_th_plus_na = -155.5\ncmp_th_minus_na = 12\n"
    assert cm.figure(text, "cmp_th_plus_na") == -155.5
    assert cm.figure(text, "cmp_th_minus_na") == 12.0
    for bad in ("", "cmp_th_plus_na = x\n", "cmp_th_plus_na = nan\n",
                "cmp_th_plus_na = 1\ncmp_th_plus_na = 2\n"):
        with pytest.raises(cm.MeasureError):
            cm.figure(bad, "cmp_th_plus_na")


# ---- samples and misses ------------------------------------------------------

def test_read_corner(tmp_path):
    write_sample(tmp_path, 1, "cmp_th_plus_na = 40\ncmp_th_minus_na = 10\n")
    write_sample(tmp_path, 2, "model_err: cmp.sp: ngspice exited 1\n",
                 "th = 1\nerror: comparator threshold outside +-512 nA\n")
    write_sample(tmp_path, 3, "cmp_th_plus_na = 5\n")
    s = cm.read_corner(tmp_path, CORNER, 4)
    assert (s[0].th_plus, s[0].th_minus, s[0].miss) == (40.0, 10.0, "")
    assert "outside +-512 nA" in s[1].miss and s[1].th_plus is None
    assert "cmp_th_minus_na" in s[2].miss and s[2].th_plus is None
    assert "no run" in s[3].miss


def test_no_samples_fails(tmp_path):
    with pytest.raises(cm.RecordError):
        cm.read_corner(tmp_path, CORNER, 60)


# ---- statistics --------------------------------------------------------------

def test_corner_rows():
    samples = [cm.Sample(1, 10.0, 5.0), cm.Sample(2, -30.0, -20.0), cm.Sample(3, miss="outside"),
               cm.Sample(4, 50.0, 30.0)]
    rows = cm.corner_rows(samples)
    assert rows["th_plus"]["mean"] == pytest.approx(10.0)
    assert rows["th_plus"]["sigma"] == pytest.approx(40.0)
    assert (rows["th_plus"]["min"], rows["th_plus"]["max"]) == (-30.0, 50.0)
    assert rows["th_minus"]["sigma"] == pytest.approx(25.0)
    half = rows["half_difference"]
    assert (half["min"], half["max"]) == (-5.0, 10.0)
    assert half["mean"] == pytest.approx(2.5)
    reverse = cm.corner_rows(samples[::-1])
    assert reverse["th_plus"] == rows["th_plus"]


def test_spread_too_few():
    with pytest.raises(cm.RecordError):
        cm.spread([1.0])


def test_record_lists_misses():
    samples = [cm.Sample(1, 10.0, 4.0), cm.Sample(2, miss="no run"), cm.Sample(3, -10.0, -4.0)]
    text = "\n".join(cm.record_lines({CORNER: samples}, "test"))
    assert "samples measured       2 of 3" in text
    assert "sample   2           no run" in text
    assert "     2  miss" in text
