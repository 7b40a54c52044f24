import pytest

from varve import trim_search
from varve.spicerun import SimulationError, read_columns

TEMPS = [float(t) for t in range(0, 71, 5)]


def synthetic(best):
    """VREF whose slope crosses zero at code `best`, with a small bow."""
    sweeps, room = {}, {}
    for code in range(64):
        slope = 8e-6 * (code - best)
        volts = [0.78 + slope * (t - 35) - 1e-3 * ((t - 35) / 35) ** 2 + 0.4e-3 * code for t in TEMPS]
        sweeps[code] = (TEMPS, volts)
        room[code] = 0.78 + slope * (27 - 35) + 0.4e-3 * code
    return sweeps, room


@pytest.mark.parametrize("best", [12, 40])
def test_best_code_found(best):
    sweeps, room = synthetic(best)
    figures = trim_search.analyse(sweeps, room)
    assert figures["best_code"] == best
    assert figures["reversals"] == 0
    assert figures["slope_below_uv_per_c"] == pytest.approx(8 * best, rel=1e-6)
    assert figures["slope_above_uv_per_c"] == pytest.approx(8 * (63 - best), rel=1e-6)
    # only the 1 mV bow is left at the best code
    assert figures["tc_ppm"] == pytest.approx(1e-3 / 0.78 / 70 * 1e6, rel=0.05)


def test_carry_reversal_is_counted():
    sweeps, room = synthetic(16)
    room[32] = room[31] - 50e-6
    figures = trim_search.analyse(sweeps, room)
    assert figures["reversals"] == 1
    assert figures["min_step_code"] == 31
    assert figures["min_step_uv"] == pytest.approx(-50, abs=1e-6)


def test_gate_levels_follow_the_code():
    assert trim_search.gate_levels(1, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert trim_search.gate_levels(32, 1.4) == [0, 0, 0, 0, 0, 1.4]
    assert trim_search.gate_levels(63, 1.8) == [1.8] * 6


def test_stuck_loop_fails():
    with pytest.raises(SimulationError):
        trim_search.check_level(5, [0.78, 0.02], 1.8)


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
    (tmp_path / "sweep3.txt").write_text("0 0.78 0.35\n5 0.78 0.34\n")
    with pytest.raises(SimulationError):
        trim_search.read_sweep(str(tmp_path), 3, 1.8)
