import pytest

from varve.junction_ab import differences, without_junctions
from varve.spicerun import SimulationError

NETLIST = """* two blocks
.subckt varve_trim vdd vss gate
XU0 a gate b vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
.ends varve_trim
.subckt varve_bias vdd vss
xmn2 v v vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends varve_bias
"""


def test_only_the_named_blocks_lose_their_junctions():
    text = without_junctions(NETLIST)
    assert "nf=2 ad=0 as=0 pd=0 ps=0" in text
    assert "w=9.6 l=2.4" in text
    assert "ad=2.32 as=2.32 pd=16.58 ps=16.58" in text


def test_worst_difference_keeps_its_sign_in_both_orders():
    diffs, worst = differences({0: 0.7012, 16: 0.7400, 63: 0.7850}, {0: 0.7000, 16: 0.7410, 63: 0.7846})
    assert diffs[0] == pytest.approx(1.2) and diffs[16] == pytest.approx(-1.0)
    assert worst == pytest.approx(1.2)
    _, worst = differences({0: 0.7000, 16: 0.7400}, {0: 0.7010, 16: 0.7395})
    assert worst == pytest.approx(-1.0)


@pytest.mark.parametrize("left, right", [({0: 0.7}, {16: 0.7}), ({}, {})])
def test_codes_that_differ_or_are_missing_fail(left, right):
    with pytest.raises(SimulationError):
        differences(left, right)


FLAT = """* varve_core, extracted by Magic
.subckt varve_core vdd vss vref vctat vptat1 pg
X0 xstage2_xtrim_seg1 vptat1 xstage2_d1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.392 pd=10.18 as=0.696 ps=5.09 w=4.8 l=2.4
X1 vdd pg xstage1_tail vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X2 vctat vctat vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X3 xbias_n1 vctat vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
Cw0 xstage2_d1 vss 1e-15
.ends
"""


def test_the_flat_extraction_loses_junctions_on_stage_nets_only():
    lines = without_junctions(FLAT).splitlines()
    assert "ad=0 pd=0 as=0 ps=0 w=4.8" in lines[2]
    assert "ad=0 pd=0 as=0 ps=0 w=1" in lines[3]
    assert lines[4] == FLAT.splitlines()[4]
    assert lines[5] == FLAT.splitlines()[5]
    assert lines[6] == FLAT.splitlines()[6]
