import io
from types import SimpleNamespace

import numpy as np
import pytest

from production.trim import TrimError
from varve import trim_yield
from varve.spicerun import SimulationError
from varve.trim_search import TEMPS

TEMP = np.array(TEMPS, dtype=float)


def curves(zero_code, bow=0.5e-3):
    """VREF with the log trim law crossing zero slope at `zero_code` and a symmetric bow."""
    codes = np.arange(64)[:, None]
    slope = 96e-6 * np.log((8 + codes) / (8 + zero_code))
    vref = 0.73 + slope * (TEMP - 35) - bow * ((TEMP - 35) / 35) ** 2 + 0.3e-3 * codes
    vctat = 0.36 - 1.27e-3 * (TEMP - 27)
    return vref, vctat


def test_box_tc_of_a_line():
    vref = np.array([0.75 + 100e-6 * TEMP, 0.75 - 100e-6 * TEMP])
    assert trim_yield.box_tc_ppm(vref) == pytest.approx([7e-3 / 0.7535 / 70 * 1e6, 7e-3 / 0.7465 / 70 * 1e6])


@pytest.mark.parametrize("zero_code", [6, 30])
def test_exact_readings_miss_nothing(zero_code):
    vref, vctat = curves(zero_code)
    result = trim_yield.judge("part", vref, vctat, (0, 24, 63), np.random.default_rng(1), 0.0, 0.0)
    assert result["best"] == zero_code
    assert result["code"] == zero_code
    assert result["misses"] == []


def test_code_distance_and_coefficient_are_judged(monkeypatch):
    vref, vctat = curves(20)
    monkeypatch.setattr(trim_yield, "trim_once", lambda *arguments: SimpleNamespace(code=22))
    result = trim_yield.judge("part", vref, vctat, (0, 63), None, 0.0, 0.0)
    assert result["misses"] == ["code +2 from the best"]

    # 150 uV/C more at every code leaves code 0 best, and code 14 at 127 uV/C, about 165 ppm/C
    steep = vref + 150e-6 * TEMP
    monkeypatch.setattr(trim_yield, "trim_once", lambda *arguments: SimpleNamespace(code=14))
    result = trim_yield.judge("part", steep, vctat, (0, 63), None, 0.0, 0.0)
    assert result["best"] == 0
    assert result["misses"] == [f"box TC {result['tc']:.1f} ppm/C over 150", "code +14 from the best"]
    assert 150 < result["tc"] < 180


def test_a_refused_trim_is_a_miss(monkeypatch):
    def refuse(*arguments):
        raise TrimError("VCTAT 0.7 V is not below VREF 0.3 V")

    vref, vctat = curves(20)
    monkeypatch.setattr(trim_yield, "trim_once", refuse)
    result = trim_yield.judge("part", vref, vctat, (0, 63), None, 0.0, 0.0)
    assert result["code"] is None
    assert result["misses"] == ["refused: VCTAT 0.7 V is not below VREF 0.3 V"]


def test_misses_are_counted_and_printed(capsys):
    good = {"label": "tt draw 0", "best": 14, "best_tc": 12.0, "code": 14, "tc": 12.0, "misses": []}
    off = {"label": "tt draw 1", "best": 14, "best_tc": 12.0, "code": 17, "tc": 20.0,
           "misses": ["code +3 from the best"]}
    hot = {"label": "fast draw 0", "best": 30, "best_tc": 140.0, "code": 30, "tc": 160.0,
           "misses": ["box TC 160.0 ppm/C over 150"]}
    out = io.StringIO()
    assert trim_yield.report({"tt": [good, off], "slow": [], "fast": [hot]}, out) == 2
    text = out.getvalue()
    assert "miss tt draw 1: best 14 (12.0 ppm/C), chosen 17 (20.0 ppm/C): code +3 from the best" in text
    assert "trim_yield_misses = 2 of 3" in text


def test_a_corner_without_samples_fails():
    fits = {"tt": {"x": 1.0}, "slow": {"x": 1.0}, "fast": {"x": 1.0}, "tt_sample_1": {"x": 1.1},
            "tt_sample_2": {"x": 0.9}, "slow_sample_1": {"x": 1.0}, "slow_sample_2": {"x": 1.0}}
    with pytest.raises(trim_yield.YieldError, match="corner fast has 0 mismatch samples"):
        trim_yield.spreads(fits, ["x"])


def test_spread_is_taken_about_the_corner_run():
    fits = {"tt": {"x": 1.0}, "tt_sample_1": {"x": 1.2}, "tt_sample_2": {"x": 1.2}}
    for corner in ("slow", "fast"):
        fits[corner] = {"x": 0.0}
        fits[f"{corner}_sample_1"] = {"x": 0.1}
        fits[f"{corner}_sample_2"] = {"x": -0.1}
    spread = trim_yield.spreads(fits, ["x"])
    assert spread["tt"][0][0, 0] == pytest.approx(0.04)
    assert spread["slow"][0][0, 0] == pytest.approx(0.01)


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        trim_yield.search_curves(str(tmp_path))


def test_corners_come_from_the_model_bench_runs(tmp_path):
    from model import fit as model

    for index, corner in enumerate(("tt", "slow", "fast")):
        (tmp_path / corner).mkdir()
        lines = ["vref_error_mv = 0.4"] + [f"fit_{name} = {index + 0.5}" for name in model.NAMES]
        (tmp_path / corner / "command.log").write_text("\n".join(lines) + "\n")
    corners = trim_yield.bench_corners(str(tmp_path), model)
    assert corners["slow"]["n2"] == 1.5
    assert sorted(corners["fast"]) == sorted(model.NAMES)

    (tmp_path / "fast" / "command.log").write_text("fit_n2 = 1.16\n")
    with pytest.raises(trim_yield.YieldError, match="parameters missing"):
        trim_yield.bench_corners(str(tmp_path), model)
    (tmp_path / "fast" / "command.log").write_text("fit_n2 = one\n")
    with pytest.raises(trim_yield.YieldError, match="not a number"):
        trim_yield.bench_corners(str(tmp_path), model)
    (tmp_path / "fast" / "command.log").unlink()
    with pytest.raises(trim_yield.YieldError, match="no model bench run of corner fast"):
        trim_yield.bench_corners(str(tmp_path), model)
