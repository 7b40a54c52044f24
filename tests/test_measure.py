import math

import pytest

from varve.measure import MeasureError, best_code, box_tc_ppm, reversals, slope_uv_per_c, smallest_step, upturn_mv

TEMPS = [0, 10, 20, 30, 40, 50, 60, 70]


def test_box_tc_of_a_parabola():
    # 0.8 V with a 2 mV bow centred at 35 C: spread 2 mV over 70 C at about 0.7991 V mean
    volts = [0.8 - 2e-3 * ((t - 35) / 35) ** 2 for t in TEMPS]
    mean = sum(volts) / len(volts)
    expected = (max(volts) - min(volts)) / mean / 70 * 1e6
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(expected, rel=1e-12)
    assert 30 < box_tc_ppm(TEMPS, volts) < 36


def test_box_tc_of_a_line_ignores_sign():
    rising = [0.75 + 100e-6 * t for t in TEMPS]
    falling = [0.75 - 100e-6 * t for t in TEMPS]
    assert box_tc_ppm(TEMPS, rising) == pytest.approx(7e-3 / 0.7535 / 70 * 1e6, rel=1e-9)
    assert box_tc_ppm(TEMPS, falling) == pytest.approx(7e-3 / 0.7465 / 70 * 1e6, rel=1e-9)


def test_slope_keeps_sign_and_scale():
    assert slope_uv_per_c(TEMPS, [0.7 + 50e-6 * t for t in TEMPS]) == pytest.approx(50.0)
    assert slope_uv_per_c(TEMPS, [0.7 - 1.2e-3 * t for t in TEMPS]) == pytest.approx(-1200.0)


def test_upturn_of_a_line_with_a_rise_at_the_top():
    # -150 uV/C up to 60 C, then 1.5 mV above the line at 70 C
    volts = [0.75 - 150e-6 * t for t in TEMPS]
    volts[-1] += 1.5e-3
    assert upturn_mv(TEMPS, volts) == pytest.approx(1.5, abs=1e-9)
    volts[-1] -= 3e-3
    assert upturn_mv(TEMPS, volts) == pytest.approx(-1.5, abs=1e-9)


def test_upturn_ignores_a_bend_above_the_fit_only_at_70():
    # a kink at 50 C leaves 70 C 20 uV/C x 20 C = 0.4 mV over the 0 to 40 C line
    volts = [0.75 + 100e-6 * t + (20e-6 * (t - 50) if t > 50 else 0) for t in TEMPS]
    assert upturn_mv(TEMPS, volts) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([0, 10, 20, 30, 40, 50, 60], [0.75] * 7),
    ([0, 50, 60, 70], [0.75] * 4),
    (TEMPS, [0.75] * 7 + [math.nan]),
])
def test_upturn_without_its_points_fails(temps, volts):
    with pytest.raises(MeasureError):
        upturn_mv(temps, volts)


def test_reversals_counts_one_fall():
    volts = [0.70 + 1e-3 * code for code in range(64)]
    volts[32] = volts[31] - 0.2e-3
    assert reversals(volts) == 1
    assert reversals(sorted(volts)) == 0


def test_smallest_step_finds_the_carry():
    volts = [0.70 + 1e-3 * code for code in range(64)]
    volts[32] = volts[31] + 0.1e-3
    step, code = smallest_step(volts)
    assert step == pytest.approx(0.1e-3)
    assert code == 31


def test_best_code_in_both_orders():
    assert best_code({3: 40.0, 7: 12.0, 9: 25.0}) == 7
    assert best_code({9: 12.0, 7: 40.0, 3: 25.0}) == 9
    assert best_code({5: 10.0, 2: 10.0}) == 2


@pytest.mark.parametrize("temps, volts", [
    ([0, 70], [0.75]),
    ([0, 70], [0.75, math.nan]),
    ([70, 0], [0.75, 0.76]),
    ([0], [0.75]),
])
def test_bad_curves_fail(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


def test_empty_inputs_fail():
    with pytest.raises(MeasureError):
        reversals([0.7])
    with pytest.raises(MeasureError):
        best_code({})
