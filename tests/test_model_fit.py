import math
import os
from pathlib import Path

import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
TEMPS = (0, 10, 20, 27, 30, 40, 50, 60, 70)
CODES = (0, 32, 63)
FREQS = [0.01 * 10 ** (step / 10) for step in range(51)]

# near the fit to the extracted core at tt
TYPICAL = {
    "vctat0": 0.3355, "kctat": -1.255e-3, "ctat_curvature": -6.0,
    "n1": 1.274, "dvth1": 0.0206,
    "n2": 1.16, "n2_cross": 1.75, "dvth2": 0.0064,
    "leak": 2.4e-7, "leak_ea": 1.16,
    "line_gain": 2.4e-4, "pole_hz": 206.0, "coupling": 0.0111, "vdd0": 1.8,
}
# another core: no curvature, no leakage, a slower first stage and a steeper trim
OTHER = dict(TYPICAL, ctat_curvature=0.0, n1=1.1, n2=1.4, n2_cross=1.2, leak=0.0,
             line_gain=-5e-4, pole_hz=40.0, coupling=0.03, vdd0=1.4)


def block_data(params):
    points = {}
    for code in CODES:
        points[code] = {}
        for temp in TEMPS:
            vptat1 = fit.vptat1(params, temp)
            vctat = fit.vctat(params, temp + fit.KELVIN)
            points[code][temp] = (fit.vref(params, temp, code), vctat, vptat1)
    response = [fit.supply_gain(params, freq) for freq in FREQS]
    return {"vdd": params["vdd0"], "points": points,
            "ac": [(freq, gain.real, gain.imag) for freq, gain in zip(FREQS, response)]}


@pytest.mark.parametrize("params", [TYPICAL, OTHER], ids=["typical", "other"])
def test_fit_returns_the_parameters_of_known_curves(params):
    fitted = fit.fit(block_data(params))
    assert set(fitted) == set(fit.NAMES)
    for name in fit.NAMES:
        if name == "leak_ea" and params["leak"] == 0:
            continue
        assert fitted[name] == pytest.approx(params[name], rel=1e-3, abs=1e-9), name


def test_vref_adds_the_three_voltages_at_27c():
    # at 27 C the curvature and leakage growth terms are exactly their 27 C values
    thermal = fit.BOLTZMANN * fit.T0 / fit.CHARGE
    expected = (0.3355 + 1.274 * thermal * math.log(112) + 0.0206
                + 1.16 * thermal * math.log(4 * 40) + 1.75 * thermal * math.log(6.4) + 0.0064
                + 40 * 2.4e-7)
    assert fit.vref(TYPICAL, 27, 32) == pytest.approx(expected, abs=1e-12)
    assert fit.vref(TYPICAL, 27, 32, vdd=1.9) - fit.vref(TYPICAL, 27, 32) == pytest.approx(2.4e-5)


def test_vref_rises_with_the_code_and_the_trim_is_a_log():
    steps = [fit.vref(TYPICAL, 27, code + 1) - fit.vref(TYPICAL, 27, code) for code in range(63)]
    assert all(step > 0 for step in steps)
    # code 0 to 8 doubles the units, as does code 8 to 24
    low = fit.vref(OTHER, 27, 8) - fit.vref(OTHER, 27, 0)
    high = fit.vref(OTHER, 27, 24) - fit.vref(OTHER, 27, 8)
    assert low == pytest.approx(high, rel=1e-9)


def test_zero_slope_code_of_a_known_core():
    params = dict(TYPICAL, ctat_curvature=0.0, leak=0.0)
    span = 70.0 * fit.BOLTZMANN / fit.CHARGE
    rest = (params["kctat"] * 70 + params["n1"] * span * math.log(112)
            + params["n2_cross"] * span * math.log(6.4))
    units = math.exp(-rest / (params["n2"] * span)) / 4
    assert fit.zero_slope_code(params) == pytest.approx(units - 8, abs=1e-6)
    # past the trim range the figure still comes out, so a row can hold it
    assert fit.zero_slope_code(dict(params, n2_cross=1.0)) > 63


def test_supply_gain_of_one_pole():
    assert abs(fit.supply_gain(TYPICAL, 1e-6)) == pytest.approx(2.4e-4, rel=1e-6)
    assert abs(fit.supply_gain(TYPICAL, 1e9)) == pytest.approx(0.0111, rel=1e-4)
    # the zero sits where the capacitive share meets the DC gain
    zero_hz = 206.0 * 2.4e-4 / 0.0111
    assert abs(fit.supply_gain(TYPICAL, zero_hz)) == pytest.approx(
        2.4e-4 * math.sqrt(2) / abs(complex(1, zero_hz / 206.0)), rel=1e-9)


def test_a_code_outside_the_trim_fails():
    with pytest.raises(fit.ModelError):
        fit.vref(TYPICAL, 27, 64)
    with pytest.raises(fit.ModelError):
        fit.vref(TYPICAL, 27, -1)


def test_missing_or_unknown_parameters_fail():
    with pytest.raises(fit.ModelError, match="n2_cross"):
        fit.vref({name: value for name, value in TYPICAL.items() if name != "n2_cross"}, 27, 0)
    with pytest.raises(fit.ModelError, match="unknown"):
        fit.vref(dict(TYPICAL, n3=1.0), 27, 0)


def garble(data, code, temp, values):
    data["points"][code][temp] = values
    return data


@pytest.mark.parametrize("broken", [
    lambda data: {key: value for key, value in data.items() if key != "points"},
    lambda data: {key: value for key, value in data.items() if key != "ac"},
    lambda data: dict(data, points={}),
    lambda data: garble(data, 32, 40, (0.75, "0.31 V", 0.49)),
    lambda data: garble(data, 32, 40, (float("nan"), 0.31, 0.49)),
    lambda data: garble(data, 32, 40, (0.75, 0.31)),
    # a dead stage: VREF under VPTAT1
    lambda data: garble(data, 0, 70, (0.0008, 0.28, 0.48)),
    lambda data: dict(data, points={code: {27: by_temp[27]} for code, by_temp in data["points"].items()}),
    lambda data: dict(data, points={64: data["points"][63], 0: data["points"][0]}),
    lambda data: dict(data, ac=data["ac"][:3]),
    lambda data: dict(data, ac=list(reversed(data["ac"]))),
    lambda data: dict(data, ac=[(freq, 0.0, imag) for freq, _, imag in data["ac"]]),
], ids=["no points", "no ac", "empty", "text", "nan", "short row", "dead stage", "one temperature",
        "code 64", "short ac", "falling frequency", "no dc gain"])
def test_garbled_simulation_data_fails(broken):
    with pytest.raises(fit.FitError):
        fit.fit(broken(block_data(TYPICAL)))


def test_compiled_model_agrees_with_python():
    osdi = ROOT / "build" / "model" / "varve_ref.osdi"
    assert osdi.exists(), "build/model/varve_ref.osdi is not built (make model)"
    from varve import model_bench
    from varve.spicerun import run_deck
    folder = ROOT / "build" / "tests" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("model_sweep.txt", "model_ac.txt"):
        if (folder / name).exists():
            os.remove(folder / name)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        sweep, gain = model_bench.simulate_model(str(folder), OTHER, 1.4, 70)
    finally:
        os.chdir(cwd)
    assert model_bench.same_equations_uv(OTHER, sweep) < 0.1
    assert gain == pytest.approx(fit.supply_gain(OTHER, 100), rel=1e-6)


def test_compiled_model_steps_with_the_supply_in_a_transient():
    from varve.spicerun import run_deck
    osdi = ROOT / "build" / "model" / "varve_ref.osdi"
    assert osdi.exists(), "build/model/varve_ref.osdi is not built (make model)"
    folder = ROOT / "build" / "tests" / "model_step"
    folder.mkdir(parents=True, exist_ok=True)
    values = " ".join(f"{name}={TYPICAL[name]:.12g}" for name in fit.NAMES)
    deck = "\n".join([
        "* varve_ref supply step",
        f".model core varve_ref {values}",
        "vsupply vdd 0 pwl(0 1.8 1m 1.8 1.001m 1.9)",
        "n32 vdd 0 vref core code=32",
        ".control", "tran 1u 20m",
        "meas tran before find v(vref) at=0.9m",
        "meas tran peak max v(vref) from=1m to=1.1m",
        "meas tran after find v(vref) at=20m",
        "let jump_uv = (peak - before) * 1e6", "let settled_uv = (after - before) * 1e6",
        'echo "levels $&before $&jump_uv $&settled_uv"', ".endc", ".end", "",
    ])
    output = run_deck(str(folder), "step", deck, init=[f"osdi {osdi}"])
    (line,) = [line for line in output.splitlines() if line.startswith("levels ")]
    before, jump_uv, settled_uv = (float(field) for field in line.split()[1:])
    assert before == pytest.approx(fit.vref(TYPICAL, 27, 32), abs=1e-6)
    # the edge passes the capacitive share, and the DC gain is left once the pole settles
    assert jump_uv == pytest.approx(0.1 * TYPICAL["coupling"] * 1e6, rel=0.05)
    assert settled_uv == pytest.approx(0.1 * TYPICAL["line_gain"] * 1e6, rel=0.01)
