import math

import pytest

from varve import trim_search
from varve.measure import box_tc_ppm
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
    return sweeps, room


@pytest.mark.parametrize("best", [12, 40])
def test_best_code_and_slopes(best):
    sweeps, room = synthetic(best)
    figures = trim_search.analyse(sweeps, room)
    assert figures["best_code"] == best
    assert figures["reversals"] == 0
    assert figures["slope_below_uv_per_c"] == pytest.approx(8 * best, rel=1e-6)
    assert figures["slope_above_uv_per_c"] == pytest.approx(8 * (63 - best), rel=1e-6)
    assert figures["slope_step0_uv_per_c"] == pytest.approx(8, rel=1e-6)
    # the bow ends 1.905 mV under its own 0 to 40 C line at 70 C, whatever the slope
    assert figures["upturn_mv"] == pytest.approx(-40 / 21, abs=1e-6)
    # only the 1 mV bow is left at the best code: a factor of 2 either way fails
    assert figures["tc_ppm"] == pytest.approx(BOW_V / figures["vref_best_v"] / 70 * 1e6, rel=0.02)


def test_one_carry_reversal_is_counted():
    sweeps, room = synthetic(16)
    room[32] = room[31] - 50e-6
    figures = trim_search.analyse(sweeps, room)
    assert figures["reversals"] == 1
    assert figures["min_step_code"] == 31
    assert figures["min_step_uv"] == pytest.approx(-50, abs=1e-6)


def window_parts(best, codes):
    sweeps, room = synthetic(best)
    ends = {code: (volts[0], volts[-1]) for code, (_, volts) in sweeps.items()}
    return {code: sweeps[code] for code in codes}, ends, room


@pytest.mark.parametrize("best", [0, 12, 40, 63])
def test_the_window_search_gives_the_figures_of_the_whole_grid(best):
    sweeps, room = synthetic(best)
    ends = {code: (volts[0], volts[-1]) for code, (_, volts) in sweeps.items()}
    window = trim_search.first_window(ends)
    assert len(window) == trim_search.WINDOW and best in window
    curves = {code: sweeps[code] for code in window}
    assert trim_search.open_codes(curves, ends) == []
    assert trim_search.figures(curves, ends, room) == trim_search.analyse(sweeps, room)


def test_a_window_that_misses_the_best_code_stays_open():
    curves, ends, room = window_parts(30, range(20, 27))
    assert 30 in trim_search.open_codes(curves, ends)
    with pytest.raises(SimulationError):
        trim_search.figures(curves, ends, room)


def test_the_box_floor_never_exceeds_the_box_coefficient():
    sweeps, _ = synthetic(20)
    for code, (temps, volts) in sweeps.items():
        assert trim_search.box_floor_ppm(volts[0], volts[-1]) <= box_tc_ppm(temps, volts) + 1e-12
    # a curve whose whole spread lies between its ends meets the floor
    line = [0.75 + 1e-5 * t for t in TEMPS]
    assert trim_search.box_floor_ppm(line[0], line[-1]) == pytest.approx(box_tc_ppm(TEMPS, line), rel=0.01)


def test_the_chain_and_the_window_sessions_reach_every_temperature():
    solved = {trim_search.ROOM}
    for temp, start in trim_search.CHAIN:
        assert start in solved and abs(temp - start) <= 10
        solved.add(temp)
    assert {trim_search.TEMPS[0], trim_search.TEMPS[-1]} <= solved
    inner = sorted(temp for temps in trim_search.WINDOW_FROM.values() for temp in temps)
    assert inner == trim_search.TEMPS[1:-1]
    for start, temps in trim_search.WINDOW_FROM.items():
        assert start in solved and all(abs(temp - start) <= 5 for temp in temps)


def test_a_missing_code_fails():
    sweeps, room = synthetic(16)
    del sweeps[40]
    with pytest.raises(SimulationError):
        trim_search.analyse(sweeps, room)


def test_chains_start_at_room_and_step_outward():
    pairs = trim_search.chains()
    assert [temp for temp, _ in pairs] == [25, 20, 15, 10, 5, 0] + list(range(30, 71, 5))
    assert pairs[0] == (25, 27) and pairs[6] == (30, 27)
    assert dict(pairs)[0] == 5 and dict(pairs)[70] == 65
    assert sorted(temp for temp, _ in pairs) == trim_search.TEMPS


def test_groups_hold_every_code_once_and_keep_the_top_two_bits():
    groups = list(trim_search.GROUPS.values())
    assert [codes[0] for codes in groups] == [0, 16, 32, 48]
    assert sorted(code for codes in groups for code in codes) == list(range(64))
    assert all(len({code >> 4 for code in codes}) == 1 for codes in groups)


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


def write_session(path, temp, codes, vref=0.719):
    path.write_text("".join(f"1.8 {code} {temp} {vref + 1e-4 * code:.9f} 0.336 0.512\n" for code in codes))


def test_session_file_is_read_by_code(tmp_path):
    path = tmp_path / "s.txt"
    write_session(path, 5, [32, 0, 1])
    rows = trim_search.read_session(str(path), [(5, 32), (5, 0), (5, 1)], 1.8)
    assert rows[(5, 0)][0] == pytest.approx(0.719) and rows[(5, 32)][0] == pytest.approx(0.7222)


@pytest.mark.parametrize(
    "temp, codes, asked",
    [(5, [32, 0], [32, 0, 1]), (5, [0, 32], [32, 0]), (10, [32, 0], [32, 0])],
    ids=["short", "codes swapped", "wrong temperature"],
)
def test_session_file_that_differs_from_the_deck_fails(tmp_path, temp, codes, asked):
    path = tmp_path / "s.txt"
    write_session(path, temp, codes)
    with pytest.raises(SimulationError):
        trim_search.read_session(str(path), [(5, code) for code in asked], 1.8)


def test_sessions_that_differ_at_the_anchor_fail():
    trim_search.check_anchor(0.7193, 0.7193 + 60e-6)
    trim_search.check_anchor(0.7193 + 60e-6, 0.7193)
    with pytest.raises(SimulationError):
        trim_search.check_anchor(0.7193, 0.7193 + 150e-6)
    with pytest.raises(SimulationError):
        trim_search.check_anchor(0.7193 + 150e-6, 0.7193)


def test_dead_point_in_a_session_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("1.8 32 5 0.00072 0.525 0.0025\n")
    with pytest.raises(SimulationError):
        trim_search.read_session(str(path), [(5, 32)], 1.8)


def test_nodesets_leave_out_driven_and_internal_nodes_and_put_islands_on(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text(
        "bg0#branch = 0.0\ncode = 3.2e+01\nd5 = 1.8\ng5 = 1.8\ntnode = 27\nvdd = 1.8\n"
        "vref = 7.19e-01\nxcore.xbias.nc = 4.1e-01\nxcore.xstage2.xtrim.upper5 = 4.1e-01\n"
        "xcore.xstage2.xtrim.lower0 = 1.8\nxcore.xstage2.d1 = 4.2e-01\nxcore.xstage2.s1 = 3.1e-01\n"
        "m.xcore.xbias.xmnc1.msky130_fd_pr__nfet_01v8#body = 0.0\n"
    )
    assert trim_search.read_nodesets(str(dump)) == [
        ".nodeset v(vref)=0.719",
        ".nodeset v(xcore.xbias.nc)=0.41",
        ".nodeset v(xcore.xstage2.xtrim.upper5)=0.42",
        ".nodeset v(xcore.xstage2.xtrim.lower0)=0.31",
        ".nodeset v(xcore.xstage2.d1)=0.42",
        ".nodeset v(xcore.xstage2.s1)=0.31",
    ]


def test_islands_whose_bit_stays_low_start_on_the_clamp(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text(
        "vref = 0.719\nxcore.xstage2.xtrim.upper5 = 0.42\nxcore.xstage2.xtrim.lower0 = 0.9\n"
        "xcore.xstage2.d1 = 0.42\nxcore.xstage2.s1 = 0.31\nxcore.xstage2.clamp = 0.9\n"
    )
    # codes 0 to 31 never set bit 5, and bit 0 changes among them
    assert trim_search.read_nodesets(str(dump), range(32))[1:3] == [
        ".nodeset v(xcore.xstage2.xtrim.upper5)=0.9",
        ".nodeset v(xcore.xstage2.xtrim.lower0)=0.31",
    ]
    assert trim_search.read_nodesets(str(dump), [32, 34])[1:3] == [
        ".nodeset v(xcore.xstage2.xtrim.upper5)=0.42",
        ".nodeset v(xcore.xstage2.xtrim.lower0)=0.9",
    ]


def test_islands_of_the_flat_extraction_take_their_own_stage_nodes(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text(
        "vref = 0.719\nxcore.xstage2_xtrim_upper5 = 0.9\nxcore.xstage2_xtrim_lower1 = 0.2\n"
        "xcore.xstage2_d1 = 0.42\nxcore.xstage2_s1 = 0.31\nxcore.xstage2_clamp = 0.9\n"
    )
    assert trim_search.read_nodesets(str(dump), [33, 37])[1:3] == [
        ".nodeset v(xcore.xstage2_xtrim_upper5)=0.42",
        ".nodeset v(xcore.xstage2_xtrim_lower1)=0.9",
    ]


def test_an_island_without_its_stage_node_fails(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text("vref = 0.719\nxcore.xstage2.xtrim.lower3 = 1.8\nxcore.xstage2.d1 = 0.42\n")
    with pytest.raises(SimulationError):
        trim_search.read_nodesets(str(dump))


@pytest.mark.parametrize("text", ["vref = 0.7x19\n", "vref 0.719\n", "xcore.nc = 0.4\n", ""])
def test_garbled_or_empty_node_dump_fails(tmp_path, text):
    dump = tmp_path / "nodes.txt"
    dump.write_text(text)
    with pytest.raises(SimulationError):
        trim_search.read_nodesets(str(dump))
    with pytest.raises(SimulationError):
        trim_search.read_nodesets(str(tmp_path / "absent.txt"))
