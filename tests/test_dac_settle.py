# ============================================================================
# test_dac_settle.py         tests of the dac bench's settling measures
# ============================================================================
"""The settle, inside and larger functions of benches/dac.sp, run by ngspice on known waveforms."""
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac.sp"


def measures(bench=BENCH):
    """The bench's `define` lines; each of the three must be there."""
    text = bench.read_text()
    lines = {}
    for name in ("settle", "inside", "larger"):
        found = re.search(rf"^define {name}\(.*$", text, re.MULTILINE)
        assert found, f"benches/dac.sp defines no {name}"
        lines[name] = found.group(0)
    return "\n".join(lines.values())


def run(body, tmp_path):
    """Runs the bench's measures and body in ngspice; returns {name: value}, one for each `print`."""
    deck = tmp_path / "measure.sp"
    # a resistor, so that ngspice finds a circuit
    deck.write_text(f"* measure test\nR1 1 0 1\n.control\n{measures()}\n{body}\nquit 0\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    for name in re.findall(r"^print (\w+)$", body, re.MULTILINE):
        assert name in values, f"{name} not measured:\n{done.stdout}{done.stderr}"
    return values


# 10 ns points over 3 us; an edge at 1 us; a 50 nA step decaying with tau 0.1 us
WAVE = """let t = vector(301)*10n
let x = 1u + 50n*exp(-(t - 1u)/0.1u)*(t gt 1u)
"""


def test_exponential_known_answer(tmp_path):
    # 50 nA e^(-t/0.1 us) leaves a 4 nA band at 0.1 us ln(12.5) = 0.2526 us; last 10 ns point outside: 0.25
    v = run(WAVE + "let s = settle(t, x, 1u, 4n, 1u, 2u)\nprint s", tmp_path)
    assert v["s"] == pytest.approx(0.25e-6, abs=1e-9)


def test_half_the_band_takes_longer(tmp_path):
    # 2 nA: 0.1 us ln(25) = 0.3219 us
    v = run(WAVE + "let s = settle(t, x, 1u, 2n, 1u, 2u)\nprint s", tmp_path)
    assert v["s"] == pytest.approx(0.32e-6, abs=1e-9)


def test_an_undershoot_counts_like_an_overshoot(tmp_path):
    body = "let t = vector(301)*10n\nlet x = 1u - 50n*exp(-(t - 1u)/0.1u)*(t gt 1u)\n"
    v = run(body + "let s = settle(t, x, 1u, 4n, 1u, 2u)\nprint s", tmp_path)
    assert v["s"] == pytest.approx(0.25e-6, abs=1e-9)


def test_only_the_hold_counts(tmp_path):
    # a large error before the hold and after it is not the hold's
    body = WAVE + "let y = x + 1u*(t lt 0.5u) + 1u*(t gt 2.2u)\n"
    v = run(body + "let s = settle(t, y, 1u, 4n, 1u, 2u)\nprint s", tmp_path)
    assert v["s"] == pytest.approx(0.25e-6, abs=1e-9)


def test_a_code_that_never_settles_takes_the_hold(tmp_path):
    body = "let t = vector(301)*10n\nlet x = 1u + 10n*(t gt 1u)\n"
    v = run(body + "let s = settle(t, x, 1u, 4n, 1u, 2u)\nprint s", tmp_path)
    assert v["s"] == pytest.approx(1.0e-6, abs=1e-9)


def test_an_empty_hold_is_seen(tmp_path):
    v = run(WAVE + "let a = inside(t, 1u, 2u)\nlet b = inside(t, 4u, 5u)\nprint a\nprint b", tmp_path)
    assert v["a"] == 1
    assert v["b"] == 0


def test_larger_in_both_orders(tmp_path):
    body = "let p = vector(3)*1n + 2n\nlet q = 5n - vector(3)*2n\nlet a = larger(p, q)\nlet b = larger(q, p)\n"
    body += "let a0 = a[0]\nlet a2 = a[2]\nlet b0 = b[0]\nlet b2 = b[2]\nprint a0\nprint a2\nprint b0\nprint b2"
    v = run(body, tmp_path)
    # p = 2, 3, 4 nA; q = 5, 3, 1 nA
    assert v["a0"] == pytest.approx(5e-9) and v["b0"] == pytest.approx(5e-9)
    assert v["a2"] == pytest.approx(4e-9) and v["b2"] == pytest.approx(4e-9)


def test_a_bench_without_the_measures_fails(tmp_path):
    garbled = tmp_path / "dac.sp"
    garbled.write_text(BENCH.read_text().replace("define settle(", "define setle("))
    with pytest.raises(AssertionError, match="no settle"):
        measures(garbled)


def test_a_garbled_measure_fails(tmp_path):
    with pytest.raises(AssertionError):
        run("let s = settle(t, x)\nprint s", tmp_path)
