from pathlib import Path

import pytest

from varve import model_bench
from varve.spicerun import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "model"
TEMPS = [0, 27, 70]


def test_points_are_read_by_temperature():
    points = model_bench.read_points(str(CASES / "points_code0.txt"), TEMPS, 1.8)
    assert sorted(points) == TEMPS
    assert points[27] == pytest.approx([0.7057495594, 0.33550829355, 0.51140849201])


@pytest.mark.parametrize("case", ["points_dead.txt", "points_garbled.txt", "points_wrong_temp.txt",
                                  "no_such_file.txt"])
def test_broken_points_fail(case):
    with pytest.raises(SimulationError):
        model_bench.read_points(str(CASES / case), TEMPS, 1.8)


def test_points_of_another_length_fail():
    with pytest.raises(SimulationError):
        model_bench.read_points(str(CASES / "points_code0.txt"), [0, 27], 1.8)


def test_largest_gap_takes_either_sign_in_both_orders():
    transistors = {0: (0.7000, 0, 0), 27: (0.7100, 0, 0), 70: (0.7200, 0, 0)}
    above = {0: [0.7010], 27: [0.7098], 70: [0.7200]}
    below = {0: [0.6990], 27: [0.7102], 70: [0.7200]}
    assert model_bench.largest_gap_mv(TEMPS, transistors, above, 0) == pytest.approx(1.0)
    assert model_bench.largest_gap_mv(TEMPS, transistors, below, 0) == pytest.approx(1.0)
    late = {0: [0.7000], 27: [0.7100], 70: [0.7230]}
    assert model_bench.largest_gap_mv(TEMPS, transistors, late, 0) == pytest.approx(3.0)


def test_largest_gap_needs_every_temperature():
    with pytest.raises(SimulationError):
        model_bench.largest_gap_mv(TEMPS, {0: (0.7,), 27: (0.7,), 70: (0.7,)}, {0: [0.7], 70: [0.7]}, 0)


def test_gain_between_ac_points():
    response = [(10.0, 1e-3 + 0j), (100.0, 1e-2 + 0j), (1000.0, 1e-2j)]
    assert model_bench.gain_at(response, 100.0) == pytest.approx(1e-2)
    assert model_bench.gain_at(response, 10 ** 1.5) == pytest.approx(10 ** -2.5)
    with pytest.raises(SimulationError):
        model_bench.gain_at(response, 2000.0)
