import math

import pytest

from varve import trim_search
from varve.spicerun import SimulationError, read_columns

TEMPS = [float(t) for t in range(0, 71, 5)]
BOW_V = 1e-3


def curve(code, best):
    """VREF whose slope crosses zero at code `best`, 8 uV/C a code, with a symmetric 1 mV bow."""
    slope = 8e-6 * (code - best)
    return [0.78 + slope * (t - 35) - BOW_V * ((t - 35) / 35) ** 2 + 0.4e-3 * code for t in TEMPS]


def synthetic(best):
    sweeps = {code: (TEMPS, curve(code, best)) for code in range(64)}
    room = [0.78 + 8e-6 * (code - best) * (27 - 35) + 0.4e-3 * code for code in range(64)]
    slopes = {code: 8.0 * (code - best) for code in trim_search.SLOPE_CODES}
    return sweeps, room, slopes


@pytest.mark.parametrize("best", [12, 40])
def test_best_code_and_slopes(best):
    sweeps, room, slopes = synthetic(best)
    figures = trim_search.analyse(sweeps, room, slopes)
    assert figures["best_code"] == best
    assert figures["reversals"] == 0
    assert figures["slope_below_uv_per_c"] == pytest.approx(8 * best, rel=1e-6)
    assert figures["slope_above_uv_per_c"] == pytest.approx(8 * (63 - best), rel=1e-6)
    assert figures["slope_step0_uv_per_c"] == pytest.approx(8, rel=1e-6)
    # only the 1 mV bow is left at the best code: a factor of 2 either way fails
    assert figures["tc_ppm"] == pytest.approx(BOW_V / figures["vref_best_v"] / 70 * 1e6, rel=0.02)


def test_one_carry_reversal_is_counted():
    sweeps, room, slopes = synthetic(16)
    room[32] = room[31] - 50e-6
    figures = trim_search.analyse(sweeps, room, slopes)
    assert figures["reversals"] == 1
    assert figures["min_step_code"] == 31
    assert figures["min_step_uv"] == pytest.approx(-50, abs=1e-6)


def test_predicted_code_follows_the_zero_crossing():
    slopes = {code: 8.0 * (code - 22.4) for code in trim_search.SLOPE_CODES}
    assert trim_search.predict_code(slopes) == 22
    # a swapped sign moves the crossing nowhere near: all rising slopes give code 0
    assert trim_search.predict_code({code: -value for code, value in slopes.items()}) in (0, 63)
    assert trim_search.predict_code({code: 5.0 + code for code in trim_search.SLOPE_CODES}) == 0
    assert trim_search.predict_code({code: -5.0 - code for code in trim_search.SLOPE_CODES}) == 63


@pytest.mark.parametrize("predicted_offset", [-4, 4])
def test_search_walks_to_the_best_code_from_either_side(predicted_offset):
    best = 30
    sweeps, _, _ = synthetic(best)
    slopes = {code: 8.0 * (code - best - predicted_offset) for code in trim_search.SLOPE_CODES}
    asked = []

    def run_sweeps(codes):
        asked.extend(codes)
        return {code: sweeps[code] for code in codes}

    found = trim_search.search(run_sweeps, slopes)
    assert trim_search.best_code({c: trim_search.box_tc_ppm(*found[c]) for c in found}) == best
    assert len(asked) == len(set(asked)) == abs(predicted_offset) + 3


def test_next_code_picks_the_lower_value_in_either_order():
    assert trim_search.next_code({10: 5.0, 11: 7.0, 12: 9.0}) == 9
    assert trim_search.next_code({10: 9.0, 11: 7.0, 12: 5.0}) == 13
    assert trim_search.next_code({10: 9.0, 11: 5.0, 12: 7.0}) is None
    assert trim_search.next_code({0: 5.0, 1: 7.0}) is None


def test_gate_levels_and_bit_expressions_follow_the_code():
    assert trim_search.gate_levels(1, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert trim_search.gate_levels(32, 1.4) == [0, 0, 0, 0, 0, 1.4]
    for code in (0, 1, 22, 41, 63):
        for bit in range(trim_search.BITS):
            text = trim_search.bit_expression(bit, 1.8).replace("v(code)", str(code))
            value = eval(text, {"floor": math.floor})
            assert value == pytest.approx(trim_search.gate_levels(code, 1.8)[bit])


def test_working_point_check():
    trim_search.check_level("good", (0.719, 0.336, 0.512), 1.8)
    # the false operating point that ngspice returned once its gmin stepping had failed
    with pytest.raises(SimulationError):
        trim_search.check_level("false", (0.2996, 0.2759, 0.2599), 1.8)
    with pytest.raises(SimulationError):
        trim_search.check_level("stuck", (1.79, 0.0, 0.0), 1.8)


def test_garbled_and_missing_output_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.78 0.35\n5 0.781 0.34\n")
    assert read_columns(str(good), 3)[1] == [5.0, 0.781, 0.34]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.78 0.35\n5 0.7x1 0.34\n")
    with pytest.raises(SimulationError):
        read_columns(str(garbled), 3)
    short = tmp_path / "short.txt"
    short.write_text("0 0.78\n")
    with pytest.raises(SimulationError):
        read_columns(str(short), 3)
    with pytest.raises(SimulationError):
        read_columns(str(tmp_path / "absent.txt"), 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(SimulationError):
        read_columns(str(empty), 3)


def test_short_sweep_fails(tmp_path):
    (tmp_path / "sweep3.txt").write_text("0 0.78 0.35 0.5\n5 0.78 0.34 0.5\n")
    with pytest.raises(SimulationError):
        trim_search.read_sweep(str(tmp_path), 3, 1.8)


def test_sessions_that_differ_fail(tmp_path):
    room = [0.7 + 1e-4 * code for code in range(64)]
    (tmp_path / "check.txt").write_text(f"32 {room[32]:.9f} 0.336 0.512\n")
    trim_search.read_check(str(tmp_path), 1.8, room)
    (tmp_path / "check.txt").write_text(f"32 {room[32] + 5e-6:.9f} 0.336 0.512\n")
    with pytest.raises(SimulationError):
        trim_search.read_check(str(tmp_path), 1.8, room)
