# ============================================================================
# test_sar_cosim.py          far_sar through ngspice's d_cosim
# ============================================================================
"""far_sar co-simulated in ngspice (tests/cases/sar_cosim.sp).

Builds build/rtl/far_sar_cosim.so with `make -f rtl/Makefile.inc cosim` and runs the deck in batch
mode. Missing ngspice, verilator or make is a failure, not a skip.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
FIGURES = ("code", "null", "done_us", "sat", "trim_end", "cmpen_end", "code_pre", "null_pre",
           "nulling_mid", "code_null", "nulling_after", "trim_mid", "ph_mid")
VDD = 1.8


def _need(tool):
    assert shutil.which(tool), f"{tool} not found: the co-simulation test cannot run"


@pytest.fixture(scope="module")
def cosim_so():
    for tool in ("make", "ngspice", "verilator", "g++"):
        _need(tool)
    subprocess.run(["make", "-f", "rtl/Makefile.inc", "cosim"], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    so = ROOT / "build" / "rtl" / "far_sar_cosim.so"
    assert so.is_file()
    return so


def run_deck(target, offset, core):
    p = subprocess.run(["ngspice", "-b", "-D", f"target={target}", "-D", f"offset={offset}",
                        "-D", f"core={core}", str(DECK)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    figs = {}
    for name in FIGURES:
        m = re.search(rf"^{name} = (\S+)\s*$", p.stdout, re.M)
        assert m, f"{name} not printed:\n{p.stdout[-2000:]}"
        figs[name] = float(m.group(1))
    return figs


# Known answers, currents in LSB, null unit 0.5 LSB. The null keeps the largest code n with
# core + offset + (31.5 - n) * 0.5 > 0; the searches then see that remainder, less than half an
# LSB, unless the null rails. The deck's null is the null DAC's code, n rescaled for the code:
# floor((8192 + (2n - 63) g)/256), g = 141 at code 47 (38 -> 39.2), 121 at 25 (42 -> 41.9), 100 at
# 5 (63 -> 56.6); at code 25 the rescaled null leaves 0.55 LSB, so search + ends at 24.
@pytest.mark.parametrize("target,offset,core,null,code,sat", [
    (0,  0.0,   0.0, 31,  0, 1),
    (1,  0.0,   0.0, 31,  1, 0),
    (25, 0.0,   0.0, 31, 25, 0),
    (40, 0.0,   0.0, 31, 40, 0),
    (62, 0.0,   0.0, 31, 62, 0),
    (63, 0.0,   0.0, 31, 63, 1),
    (25, 2.0,   0.0, 35, 25, 0),     # comparator offsets, nulled
    (25, -1.7,  0.0, 28, 25, 0),
    (47, 3.3,   0.0, 39, 47, 0),
    (25, 0.0,   5.3, 41, 25, 0),     # core offset, nulled
    (40, 0.0,  20.0, 63, 40, 1),     # beyond the null's reach: the mean still cancels it
    (40, 2.0, -20.0,  0, 40, 1),
    (3,  0.0,  20.0, 56,  5, 1),     # and search + clipped at 0
])
def test_cosim_search(cosim_so, target, offset, core, null, code, sat):
    f = run_deck(target, offset, core)
    assert f["null"] == pytest.approx(null, abs=0.01)
    assert f["code"] == pytest.approx(code, abs=0.01)
    assert f["sat"] == pytest.approx(sat, abs=0.01)
    # 32 rising edges from EN at 2 us (the first at 2.5 us): DONE at 33.5 us
    assert f["done_us"] == pytest.approx(31.5, abs=0.05)
    assert f["code_pre"] == pytest.approx(32, abs=0.01)       # reset codes while EN is low
    assert f["null_pre"] == pytest.approx(32, abs=0.01)
    assert f["nulling_mid"] == pytest.approx(VDD, abs=0.01)   # null under way at 12 us
    assert f["code_null"] == pytest.approx(32, abs=0.01)      # CODE held during the null
    assert f["nulling_after"] == pytest.approx(0, abs=0.01)   # search + under way at 20 us
    assert f["trim_mid"] == pytest.approx(VDD, abs=0.01)
    assert f["ph_mid"] == pytest.approx(VDD, abs=0.01)        # search - under way at 30 us
    assert f["trim_end"] == pytest.approx(0.0, abs=0.01)      # trim released at DONE
    assert f["cmpen_end"] == pytest.approx(0.0, abs=0.01)
