# ============================================================================
# test_satmargin.py          tests of the saturation margins
# ============================================================================
"""Tests of meas/satmargin.py on a small table in ngspice's `show` layout."""
import pytest

from meas.fit import MeasureError
from meas.satmargin import extracted_exclusions, margins, parse_show, worst

TABLE = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xa.m1 m.xdut.xb.m2 m.xdut.xsq.xmsa2.m m.xdac.xu.m
      model xdut.xa:nshort xdut.xb:pshort xdut.xsq:nlowvt xdac.xu:pshort
        vds 0.300 -0.200 0.010 -0.05
      vdsat 0.100 0.150 0.050 0.04
"""


def test_margins_known_answer_and_exclusions():
    rows = margins(parse_show(TABLE))
    # the PMOS's margin is |VDS| - VDSAT = 0.05; the series bottom unit and the DAC are left out
    assert rows[0] == ("m.xdut.xb.m2", pytest.approx(0.05))
    assert rows[1] == ("m.xdut.xa.m1", pytest.approx(0.2))
    assert len(rows) == 2


def test_worst_over_files_both_orders(tmp_path):
    a = tmp_path / "a.txt"
    b = tmp_path / "b.txt"
    a.write_text(TABLE)
    b.write_text(TABLE.replace("-0.200", "-0.170"))
    w1 = worst([a, b])
    w2 = worst([b, a])
    assert w1[0] == pytest.approx(0.02) and w2[0] == pytest.approx(0.02)
    assert w1[1] == w2[1] == "m.xdut.xb.m2"


@pytest.mark.parametrize("text", ["", "device m.xdut.a\n vds 0.1 0.2\n", "device m.xdut.a\n vds x\n vdsat 0.1\n",
                                  "device m.xdac.a\n vds 0.1\n vdsat 0.05\n", "device m.xdut.a\n vds 0.1\n"])
def test_garbled_fails(text):
    with pytest.raises(MeasureError):
        margins(parse_show(text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        worst([tmp_path / "none.txt"])


EXTRACTED = """
.subckt far_core XG YG XO YO IO_A IO_B IBN VDD VSS
X2 xsq_s YG xsq_sb1 xsq_s sky130_fd_pr__nfet_01v8_lvt w=1 l=8
X42 xsq_s XG xsq_sa1 xsq_s sky130_fd_pr__nfet_01v8_lvt w=1 l=8
X110 xsq_sa1 XG da xsq_s sky130_fd_pr__nfet_01v8_lvt w=1 l=8
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5
X9 gob gob VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5
Cw1 VSS xsq_sa1 1e-16
.ends
"""


def test_extracted_exclusions_series_units_and_dummies():
    # the bottom units join a series node to S (either orientation); X7 is a dummy; X110 and X9 work
    assert extracted_exclusions(EXTRACTED) == {"x2", "x42", "x7"}


def test_extracted_exclusions_apply_to_names():
    table = """
     device m.xdut.x42.msky130_fd m.xdut.x110.msky130_f m.xdut.x9.msky130_fd_
      model a b c
        vds 0.010 0.300 0.200
      vdsat 0.050 0.100 0.150
"""
    rows = margins(parse_show(table), exclude=extracted_exclusions(EXTRACTED))
    assert [r[0] for r in rows] == ["m.xdut.x9.msky130_fd_", "m.xdut.x110.msky130_f"]
    assert rows[0][1] == pytest.approx(0.05)


def test_extracted_exclusions_none_on_a_schematic_and_missing_subckt():
    assert extracted_exclusions(".subckt far_core XG YG\nXSQ XG YG DA DB IBN VDD VSS far_squarer\n.ends\n") == set()
    with pytest.raises(MeasureError):
        extracted_exclusions(".subckt other A\n.ends\n")
