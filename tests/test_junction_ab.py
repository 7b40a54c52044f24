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
