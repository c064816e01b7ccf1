# ============================================================================
# test_mc_trim_record.py     tests of mc_trim's record at one corner
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "tools" / "mc_trim_record.py"
SPEC = importlib.util.spec_from_file_location("mc_trim_record", PATH)
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

GOOD = """mc_trim: measure 30.1 s
mc_trim: predict 20.0 s
mc_trim: least saturation margin 70.4 mV, m.xcore.x60.msky130_f
null_code = 38
c_plus = 49
c_minus = 63
code = 56
sat = 1
r_kohm = 199.504
err_pct = -0.247881
nonlin_pct = 0.576921
offset_trim_na = 117.295
r_y_kohm = 201.2
err_y_pct = 0.6
nonlin_y_pct = 0.41
offset_trim_y_na = -12.5
repeat_max_na = 0.031
pass = 1
mc_trim: 61.5 s
"""


def write(tmp_path, text):
    p = tmp_path / "command.log"
    p.write_text(text)
    return p


def test_pass_with_its_figures_and_time(tmp_path):
    fig, seconds, result = record.sample_record(write(tmp_path, GOOD))
    assert result == "pass" and seconds == "62"
    assert fig["r_kohm"] == pytest.approx(199.504) and fig["offset_trim_y_na"] == pytest.approx(-12.5)


def test_miss_names_its_reason_either_limit_and_sign(tmp_path):
    for err, lin, reason in ((4.2, 0.5, "R at X +4.20%"), (-4.2, 0.5, "R at X -4.20%"),
                             (1.0, 2.3, "linearity at X 2.30%")):
        text = (GOOD.replace("err_pct = -0.247881", f"err_pct = {err}")
                .replace("nonlin_pct = 0.576921", f"nonlin_pct = {lin}").replace("pass = 1", "pass = 0"))
        result = record.sample_record(write(tmp_path, text))[2]
        assert result.startswith("miss: ") and reason in result


def test_a_sample_the_bench_could_not_take_is_a_miss(tmp_path):
    failed = "mc_trim: measure 30.1 s\nmc_trim: repeat: 0.225 nA from the prediction, over 0.1 nA\n"
    assert record.sample_record(write(tmp_path, failed))[2] == \
        "miss: repeat: 0.225 nA from the prediction, over 0.1 nA"
    assert record.sample_record(tmp_path / "none" / "command.log")[2].startswith("miss: no log")
    assert record.sample_record(write(tmp_path, GOOD.replace("r_y_kohm = 201.2\n", "")))[2] == \
        "miss: figures missing: r_y_kohm"
    assert record.sample_record(write(tmp_path, GOOD.replace("r_kohm = 199.504", "r_kohm = x")))[2] \
        .startswith("miss: ")
    assert record.sample_record(write(tmp_path, ""))[2].startswith("miss: figures missing")
