"""VREF of varve_core from its bias loop and PTAT stage equations, and their fit.

The equations are those of Zhang et al., "A Nano-Watt MOS-Only Voltage Reference With
High-Slope PTAT Voltage Generators" (section II): VCTAT from the bias loop's law
(equation 4), each stage's gate-to-gate voltage as n*VT times the log of its ratios plus a
threshold offset (equation 8), and the trim as the log of the D1 bank's units (equation 9).
model/varve_ref.va carries the same equations for the simulator.

Parameters (names are stable, other tools draw mismatch of them):

================ ====== ================================================================
Name             Unit   Meaning
================ ====== ================================================================
vctat0           V      VCTAT at 27 C
kctat            V/K    slope of VCTAT at 27 C
ctat_curvature   1      eta times the temperature exponent of the loop current over that
                        of MN2's specific current, the T*ln(T) term of VCTAT
n1               1      slope factor of the first stage's log terms
dvth1            V      threshold offset of the first stage (D5 against D6)
n2               1      slope factor of the second stage's input pair (D1 against D2)
n2_cross         1      slope factor of the second stage's cross-coupled pairs
dvth2            V      threshold offset of the second stage (D2 against D1)
leak             V      VREF shift for each on D1 unit from its junction leakage, at 27 C
leak_ea          eV     activation energy of that leakage
line_gain        V/V    DC gain from vdd to vref
pole_hz          Hz     pole of the gain from vdd to vref
coupling         V/V    gain from vdd to vref far above the pole, through capacitance
vdd0             V      supply at which the temperature and code terms were fitted
================ ====== ================================================================
"""
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 27.0 + KELVIN

# Log arguments of the stages, fixed by the drawn unit counts.
# First stage: the mirror's 4:1 in D1/D2 and again in D3/D4, seven D5 units against one D6.
STAGE1_RATIO = 4 * 4 * 7
# Second stage: D2 carries four times D1's current (mirror of 3 and 12 units). The cross
# pairs give the mirror again, D3's six units against D4's three and D6 at 0.8 of D5.
STAGE2_MIRROR = 4
STAGE2_CROSS_RATIO = STAGE2_MIRROR * 2 * 0.8
# D1 of the second stage: eight base units plus `code` trim units, against one D2 unit
D1_BASE_UNITS = 8
D2_UNITS = 1
CODES = 64

NAMES = (
    "vctat0", "kctat", "ctat_curvature",
    "n1", "dvth1",
    "n2", "n2_cross", "dvth2",
    "leak", "leak_ea",
    "line_gain", "pole_hz", "coupling", "vdd0",
)


class ModelError(ValueError):
    pass


class FitError(ValueError):
    pass


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def check_params(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = [name for name in params if name not in NAMES]
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")


def d1_units(code):
    if not 0 <= code <= CODES - 1:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    return D1_BASE_UNITS + code


# equations


def vctat(params, kelvin):
    """VCTAT of the bias loop, equation 4 about 27 C."""
    curvature = kelvin * math.log(kelvin / T0) - (kelvin - T0)
    return (params["vctat0"] + params["kctat"] * (kelvin - T0)
            + params["ctat_curvature"] * BOLTZMANN / CHARGE * curvature)


def vgg1(params, kelvin):
    """Gate-to-gate voltage of the first stage, equation 8."""
    return params["n1"] * thermal_voltage(kelvin) * math.log(STAGE1_RATIO) + params["dvth1"]


def leakage(params, kelvin, units):
    """VREF shift from the junction leakage of the on D1 units."""
    activation = params["leak_ea"] * CHARGE / BOLTZMANN * (1 / T0 - 1 / kelvin)
    return units * params["leak"] * math.exp(activation)


def vgg2(params, kelvin, units):
    """Gate-to-gate voltage of the second stage with `units` on in D1.

    The input pair's sources sit at different levels, so the cross pairs' part reaches
    the output through the pair's body effect and gets a slope factor of its own.
    """
    thermal = thermal_voltage(kelvin)
    return (params["n2"] * thermal * math.log(STAGE2_MIRROR * units / D2_UNITS)
            + params["n2_cross"] * thermal * math.log(STAGE2_CROSS_RATIO)
            + params["dvth2"] + leakage(params, kelvin, units))


def vref(params, temp_c, code, vdd=None):
    """VREF in volts at temp_c, a trim code of 0 to 63, and DC supply vdd (default vdd0)."""
    check_params(params)
    kelvin = temp_c + KELVIN
    supply = params["vdd0"] if vdd is None else vdd
    return (vctat(params, kelvin) + vgg1(params, kelvin) + vgg2(params, kelvin, d1_units(code))
            + params["line_gain"] * (supply - params["vdd0"]))


def vptat1(params, temp_c):
    check_params(params)
    kelvin = temp_c + KELVIN
    return vctat(params, kelvin) + vgg1(params, kelvin)


def supply_gain(params, freq_hz):
    """Complex gain from vdd to vref at freq_hz: the DC gain and the capacitive share
    about one pole."""
    check_params(params)
    ratio = complex(0.0, freq_hz / params["pole_hz"])
    return (params["line_gain"] + params["coupling"] * ratio) / (1 + ratio)


def zero_slope_code(params):
    """Code, as a real number, at which VREF's end-point slope over 0 to 70 C is zero.

    The log law is followed past the trim range, so a figure outside 0 to 63 says how far
    the core is from trimmable.
    """
    from scipy.optimize import brentq

    check_params(params)
    cold, hot = 0.0 + KELVIN, 70.0 + KELVIN

    def rise(units):
        return sum(sign * (vctat(params, kelvin) + vgg1(params, kelvin) + vgg2(params, kelvin, units))
                   for kelvin, sign in ((hot, 1), (cold, -1)))

    low, high = 1e-3, 1e6
    if not rise(low) < 0 < rise(high):
        raise ModelError("VREF's slope does not cross zero at any code")
    return brentq(rise, low, high, xtol=1e-9, rtol=1e-12) - D1_BASE_UNITS


# fit

LEAK_EA_RANGE = (0.3, 2.0)
AC_TOP_HZ = 1e3


def _table(data):
    """Rows of kelvin, code, VCTAT, VPTAT1 and VREF from block-simulation data.

    data["points"] maps each code to a mapping of temperature in C to (VREF, VCTAT, VPTAT1).
    """
    import numpy as np

    try:
        rows = []
        for code, by_temp in data["points"].items():
            for temp, values in by_temp.items():
                vref_v, vctat_v, vptat1_v = (float(value) for value in values)
                rows.append((float(temp) + KELVIN, int(code), vctat_v, vptat1_v, vref_v))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise FitError(f"simulation data is not readable: {error!r}") from None
    if not rows:
        raise FitError("simulation data holds no points")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise FitError("simulation data holds a value that is not a number")
    for code in set(table[:, 1].astype(int)):
        try:
            d1_units(code)
        except ModelError as error:
            raise FitError(str(error)) from None
    if len(set(table[:, 0])) < 4:
        raise FitError("the fit needs at least four temperatures")
    if len(set(table[:, 1])) < 2:
        raise FitError("the fit needs at least two codes")
    if not np.all((table[:, 2] < table[:, 3]) & (table[:, 3] < table[:, 4])):
        raise FitError("simulation data breaks the order VCTAT < VPTAT1 < VREF")
    return table


def fit_temperature(data):
    """vctat0 to leak_ea from VCTAT, VPTAT1 and VREF at several temperatures and codes."""
    import numpy as np
    from scipy.optimize import lsq_linear, minimize_scalar

    kelvin, code, vctat_v, vptat1_v, vref_v = _table(data).T
    thermal = BOLTZMANN / CHARGE * kelvin
    ones = np.ones_like(kelvin)

    # VCTAT
    basis = np.column_stack([
        ones, kelvin - T0, BOLTZMANN / CHARGE * (kelvin * np.log(kelvin / T0) - (kelvin - T0)),
    ])
    (vctat0, kctat, ctat_curvature), *_ = np.linalg.lstsq(basis, vctat_v, rcond=None)

    # first stage
    basis = np.column_stack([thermal * math.log(STAGE1_RATIO), ones])
    (n1, dvth1), *_ = np.linalg.lstsq(basis, vptat1_v - vctat_v, rcond=None)

    # second stage, linear once leak_ea is chosen
    units = D1_BASE_UNITS + code
    input_pair = thermal * np.log(STAGE2_MIRROR * units / D2_UNITS)
    cross = thermal * math.log(STAGE2_CROSS_RATIO)

    def solve(leak_ea):
        growth = units * np.exp(leak_ea * CHARGE / BOLTZMANN * (1 / T0 - 1 / kelvin))
        basis = np.column_stack([input_pair, cross, ones, growth])
        # leakage only lifts VREF, so leak stays at zero or above
        lower = [-np.inf, -np.inf, -np.inf, 0.0]
        return lsq_linear(basis, vref_v - vptat1_v, bounds=(lower, np.inf), method="bvls")

    best = minimize_scalar(lambda ea: float(np.sum(solve(ea).fun ** 2)), bounds=LEAK_EA_RANGE,
                           method="bounded", options={"xatol": 1e-4})
    n2, n2_cross, dvth2, leak = solve(best.x).x
    return {
        "vctat0": float(vctat0), "kctat": float(kctat), "ctat_curvature": float(ctat_curvature),
        "n1": float(n1), "dvth1": float(dvth1),
        "n2": float(n2), "n2_cross": float(n2_cross), "dvth2": float(dvth2),
        "leak": float(leak), "leak_ea": float(best.x),
    }


def fit_supply(response):
    """line_gain, pole_hz and coupling from (frequency, complex gain) pairs of an .ac run.

    The lowest frequency stands for DC, and the pole is fitted up to AC_TOP_HZ, above
    which the stages' own loops shape the gain.
    """
    import numpy as np
    from scipy.optimize import least_squares

    try:
        freq = np.array([float(point[0]) for point in response])
        gain = np.array([complex(point[1]) for point in response])
    except (TypeError, ValueError, IndexError) as error:
        raise FitError(f"supply response is not readable: {error!r}") from None
    if len(freq) < 5 or not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise FitError("supply response needs at least five finite points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("supply response frequencies must be positive and rise")
    line_gain = gain[0].real
    if line_gain == 0 or abs(gain[0].imag) > 0.05 * abs(line_gain):
        raise FitError(f"supply gain at {freq[0]:g} Hz is {gain[0]:.3g}, not a DC gain")
    used = freq <= AC_TOP_HZ
    if np.count_nonzero(used) < 5:
        raise FitError(f"supply response has under five points up to {AC_TOP_HZ:g} Hz")

    def misfit(logs):
        pole_hz, coupling = np.exp(logs)
        ratio = 1j * freq[used] / pole_hz
        share = (line_gain + coupling * ratio) / (1 + ratio) / gain[used]
        return np.concatenate([np.log(np.abs(share)), np.angle(share)])

    start = [math.log(freq[used][-1] / 10), math.log(abs(gain[used][-1]))]
    result = least_squares(misfit, start)
    pole_hz, coupling = np.exp(result.x)
    return {"line_gain": float(line_gain), "pole_hz": float(pole_hz), "coupling": float(coupling)}


def fit(data):
    """Every parameter from block-simulation data: data["points"] as fit_temperature reads
    it, data["ac"] as (frequency, real, imaginary) rows of the gain from vdd to vref, and
    data["vdd"], the supply of both runs."""
    try:
        vdd0 = float(data["vdd"])
        response = [(row[0], complex(row[1], row[2])) for row in data["ac"]]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise FitError(f"simulation data is not readable: {error!r}") from None
    params = fit_temperature(data)
    params.update(fit_supply(response))
    params["vdd0"] = vdd0
    check_params(params)
    return params
