import math
from pathlib import Path

import numpy as np
import pytest

from production import trim
from production.trim import Reading, TrimError

CASES = Path(__file__).parent / "cases" / "trim"

CTAT_SLOPE = -1270e-6
TRIM_SLOPE = 96e-6


def part(zero_code, ctat_slope=CTAT_SLOPE, trim_slope=TRIM_SLOPE, leak_slope=0.0):
    """VCTAT and VREF of a part whose VREF slope crosses zero at `zero_code`, as functions of T and code."""
    vref_slope0 = -trim_slope * math.log((8 + zero_code) / 8) - leak_slope * zero_code
    ptat_slope0 = vref_slope0 - ctat_slope

    def vctat(temp):
        return 0.36 + ctat_slope * (temp - 27)

    def vref(temp, code):
        # the code term of the second stage is PTAT, so its step grows with absolute temperature
        step = trim_slope * (temp + 273.15) * math.log((8 + code) / 8)
        return vctat(temp) + 0.33 + ptat_slope0 * (temp - 27) + step + leak_slope * code * (temp - 27)

    return vctat, vref


def readings(zero_code, codes, temps, **slopes):
    vctat, vref = part(zero_code, **slopes)
    return [Reading(temp, code, vref(temp, code), vctat(temp)) for temp in temps for code in codes]


# Known slopes

@pytest.mark.parametrize("zero_code", [5, 16, 40])
def test_code_where_the_slope_crosses_zero(zero_code):
    result = trim.fit(readings(zero_code, (0, 63), (0.0, 70.0)))
    assert result.code == zero_code
    assert result.in_range
    assert result.ctat_slope == pytest.approx(CTAT_SLOPE, rel=1e-9)
    assert result.log_slope == pytest.approx(TRIM_SLOPE, rel=1e-9)
    assert result.zero_slope_code() == pytest.approx(zero_code, abs=1e-6)
    assert result.vref_slope(zero_code) == pytest.approx(0, abs=1e-12)


def test_a_crossing_between_codes_takes_the_smaller_slope():
    # 16.4 lies nearer 16 than 17 in slope too, and 16.6 nearer 17
    assert trim.fit(readings(16.4, (0, 63), (0.0, 70.0))).code == 16
    assert trim.fit(readings(16.6, (0, 63), (0.0, 70.0))).code == 17


def test_trim_slope_off_by_two_moves_the_code():
    # the same VREF slope at code 0 with twice the trim slope crosses zero far lower
    base = trim.fit(readings(24, (0, 63), (0.0, 70.0)))
    steeper = readings(8 * 4 ** 0.5 - 8, (0, 63), (0.0, 70.0), trim_slope=2 * TRIM_SLOPE)
    assert base.code == 24
    assert trim.fit(steeper).code == 8


def test_slopes_keep_their_signs():
    result = trim.fit(readings(16, (0, 63), (0.0, 70.0)))
    assert result.vref_slope(0) < 0 < result.vref_slope(63)
    assert result.ctat_slope < 0 < result.ptat_slope0


def test_zero_slope_past_the_top_code_is_flagged():
    result = trim.fit(readings(90, (0, 63), (0.0, 70.0)))
    assert result.code == 63
    assert not result.in_range
    assert result.zero_slope_code() == pytest.approx(90, abs=1e-6)


def test_zero_slope_below_code_zero_is_flagged():
    result = trim.fit(readings(-3, (0, 63), (0.0, 70.0)))
    assert result.code == 0
    assert not result.in_range


@pytest.mark.parametrize("zero_code", [4, 14, 33])
def test_three_codes_take_the_leakage_term(zero_code):
    result = trim.fit(readings(zero_code, (0, 24, 63), (0.0, 70.0), leak_slope=1e-6))
    assert result.code == zero_code
    assert result.leak_slope == pytest.approx(1e-6, rel=1e-6)
    assert result.log_slope == pytest.approx(TRIM_SLOPE, rel=1e-6)
    assert result.zero_slope_code() == pytest.approx(zero_code, abs=1e-6)


def test_two_codes_miss_a_leakage_term():
    # the log law alone puts 1 uV/C a code into k, and the crossing lands low
    result = trim.fit(readings(14, (0, 63), (0.0, 70.0), leak_slope=1e-6))
    assert result.leak_slope == 0
    assert result.code < 13


def test_a_leakage_term_that_turns_the_slope_is_refused():
    with pytest.raises(TrimError, match="does not rise with the code"):
        trim.fit(readings(14, (0, 24, 63), (0.0, 70.0), leak_slope=-3e-6))


# Unequal codes and temperatures, both orders

@pytest.mark.parametrize(
    "codes, temps",
    [
        ((3, 50), (10.0, 65.0)),
        ((50, 3), (65.0, 10.0)),
        ((63, 0), (70.0, 0.0)),
        ((0, 20, 45), (5.0, 35.0, 68.0)),
        ((45, 0, 20), (68.0, 5.0, 35.0)),
    ],
)
def test_order_of_codes_and_temperatures_does_not_matter(codes, temps):
    result = trim.fit(readings(21, codes, temps))
    assert result.code == 21
    assert result.log_slope == pytest.approx(TRIM_SLOPE, rel=1e-9)


def test_rows_shuffled_and_temperatures_read_per_row():
    vctat, vref = part(12)
    rows = [
        Reading(69.6, 63, vref(69.6, 63), vctat(69.6)),
        Reading(0.4, 7, vref(0.4, 7), vctat(0.4)),
        Reading(70.3, 7, vref(70.3, 7), vctat(70.3)),
        Reading(-0.2, 63, vref(-0.2, 63), vctat(-0.2)),
    ]
    assert trim.fit(rows).code == 12
    assert trim.fit(rows[::-1]).code == 12


def test_reading_noise_averages_over_more_codes():
    rng = np.random.default_rng(7)
    clean = readings(16, (0, 16, 32, 63), (0.0, 35.0, 70.0))
    noisy = [
        Reading(r.temp_c, r.code, r.vref + rng.normal(0, 20e-6), r.vctat + rng.normal(0, 20e-6)) for r in clean
    ]
    assert abs(trim.fit(noisy).code - 16) <= 1


# Readings that no working part gives

def row(**changes):
    values = {"temp_c": "27.0", "code": "16", "vref": "0.7300", "vctat": "0.3600"}
    values.update(changes)
    return values


@pytest.mark.parametrize(
    "values, message",
    [
        (row(vref="0.3600", vctat="0.7300"), "not below VREF"),
        (row(vref="0.7300", vctat="0.7300"), "not below VREF"),
        (row(vref="nan"), "not finite"),
        (row(vctat="inf"), "not finite"),
        (row(vref="0.73O0"), "not a number"),
        (row(temp_c="hot"), "not a number"),
        (row(vref=""), "vref is missing"),
        (row(vctat=None), "vctat is missing"),
        ({"temp_c": "27", "code": "16", "vref": "0.73"}, "vctat is missing"),
        (row(code="64"), "outside 0 to 63"),
        (row(code="-1"), "not a whole number"),
        (row(code="3.5"), "not a whole number"),
        (row(code="\u00b2"), "not a whole number"),
        (row(vref="7.30"), "VREF 7.3000 V is outside"),
        (row(vref="0.0730", vctat="0.0500"), "VREF 0.0730 V is outside"),
        (row(vctat="0.0360"), "VCTAT 0.0360 V is outside"),
        (row(temp_c="270"), "outside -40 to 125 C"),
        (row(vptat1="0.8000"), "not in rising order"),
        (row(vptat1="0.3000"), "not in rising order"),
    ],
)
def test_garbled_reading_is_refused(values, message):
    with pytest.raises(TrimError, match=message):
        trim.check_reading(values, 5)


def test_error_names_the_row():
    with pytest.raises(TrimError, match="row 5"):
        trim.check_reading(row(vref="x"), 5)


def test_vptat1_in_order_is_taken():
    reading = trim.check_reading(row(vptat1="0.5500"), 2)
    assert reading.vptat1 == 0.55


def test_duplicate_reading_is_refused():
    rows = readings(16, (0, 63), (0.0, 70.0))
    with pytest.raises(TrimError, match="read twice"):
        trim.fit(rows + [rows[1]])


def test_equal_temperatures_are_refused():
    with pytest.raises(TrimError, match="only at 25 C"):
        trim.fit(readings(16, (0, 63), (25.0,)))


def test_close_temperatures_are_refused():
    with pytest.raises(TrimError, match="less than the 20 C"):
        trim.fit(readings(16, (0, 63), (25.0, 35.0)))


def test_one_code_is_refused():
    with pytest.raises(TrimError, match="needs two codes"):
        trim.fit(readings(16, (32,), (0.0, 70.0)))


def test_a_code_read_at_one_temperature_is_refused():
    rows = readings(16, (0, 63), (0.0, 70.0))
    rows = [reading for reading in rows if not (reading.code == 63 and reading.temp_c == 70.0)]
    with pytest.raises(TrimError, match="code 63 is read only at 0 C"):
        trim.fit(rows)


def test_no_readings_are_refused():
    with pytest.raises(TrimError, match="no readings"):
        trim.fit([])


def test_slope_falling_with_the_code_is_refused():
    with pytest.raises(TrimError, match="does not rise with the code"):
        trim.fit(readings(16, (0, 63), (0.0, 70.0), trim_slope=-TRIM_SLOPE))


def test_codes_swapped_between_temperatures_are_refused():
    # each temperature's two VREF readings carry each other's code: the fit sees the trim
    # slope reversed
    vctat, vref = part(16)
    rows = [Reading(temp, 63 - code, vref(temp, code), vctat(temp)) for temp in (0.0, 70.0) for code in (0, 63)]
    with pytest.raises(TrimError):
        trim.fit(rows)


# Tester files and the command line

def test_good_file_prints_its_code(capsys):
    assert trim.main([str(CASES / "part_code16.csv")]) == 0
    assert capsys.readouterr().out.strip() == "16"


def test_good_file_with_vptat1_and_three_codes(capsys):
    assert trim.main([str(CASES / "part_code40_vptat1.csv"), "--verbose"]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[-2] == "40"
    assert "trim_slope_uv_per_c = 96.00" in out


def test_out_of_range_file_prints_the_end_code_and_fails(capsys):
    assert trim.main([str(CASES / "part_past_63.csv")]) == 2
    captured = capsys.readouterr()
    assert captured.out.strip() == "63"
    assert "outside the trim range" in captured.err


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_value.csv", "row 3: vref is not a number"),
        ("missing_value.csv", "row 4: vctat is missing"),
        ("missing_column.csv", "no column vctat"),
        ("swapped_probes.csv", "not below VREF"),
        ("duplicate_row.csv", "read twice"),
        ("one_temperature.csv", "needs two temperatures"),
        ("extra_field.csv", "more fields than the header"),
        ("unknown_column.csv", "unknown column volts"),
        ("empty.csv", "no column temp_c"),
        ("header_only.csv", "no readings"),
        ("no_such_file.csv", "cannot read"),
    ],
)
def test_bad_file_is_refused(name, message, capsys):
    assert trim.main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_sequence_waits_after_every_probe_and_code_change():
    steps = trim.tester_steps()
    reads = [setting for action, setting, _ in steps if action == "read test pin"]
    assert sorted(reads) == sorted(f"{probe} at code {code}" for probe in ("vref", "vctat") for code in trim.SEQUENCE_CODES for _ in "ab")
    for action, setting, wait in steps:
        if action.startswith("probe_sel") or action.startswith("test_en high"):
            assert wait >= trim.PROBE_WAIT_S >= 1e-3
        if action == "write trim":
            assert wait >= trim.CODE_WAIT_S
    # a read never directly follows a change without its wait
    for before, after in zip(steps, steps[1:]):
        if after[0] == "read test pin":
            assert before[0] == "read test pin" or before[2] > 0


# Curves of the transistor-level trim search

def search_curves():
    runs = {}
    with open(CASES / "search_curves.csv") as handle:
        next(handle)
        for line in handle:
            run, temp, code, vref, vctat = line.strip().split(",")
            runs.setdefault(run, {})[(int(temp), int(code))] = (float(vref), float(vctat))
    return runs


def box_best(curve):
    temps = sorted({temp for temp, _ in curve})
    tcs = []
    for code in range(64):
        volts = np.array([curve[(temp, code)][0] for temp in temps])
        tcs.append((volts.max() - volts.min()) / volts.mean())
    return int(np.argmin(tcs))


def chosen(curve, codes):
    rows = [Reading(float(temp), code, *curve[(temp, code)]) for temp in (0, 70) for code in codes]
    return trim.fit(rows).code


@pytest.mark.parametrize("run", ["tt", "slow", "fast"])
def test_search_curves_with_three_codes(run):
    curve = search_curves()[run]
    assert abs(chosen(curve, (0, 24, 63)) - box_best(curve)) <= 1


@pytest.mark.xfail(
    reason="the log law alone leaves out the on trim units' leakage slope, about 1 uV/C a "
    "code, and from codes 0 and 63 lands 2 to 3 codes under the box-method best code",
    strict=True,
)
@pytest.mark.parametrize("run", ["tt", "slow", "fast"])
def test_search_curves_with_the_end_codes(run):
    curve = search_curves()[run]
    assert abs(chosen(curve, (0, 63)) - box_best(curve)) <= 1
