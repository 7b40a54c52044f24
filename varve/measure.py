"""Figures taken from simulated VREF curves: box temperature coefficient, trim slope and monotonicity."""
import math


class MeasureError(ValueError):
    pass


def _check_curve(temps, volts):
    if len(temps) != len(volts) or len(temps) < 2:
        raise MeasureError(f"curve has {len(temps)} temperatures and {len(volts)} voltages")
    for value in list(temps) + list(volts):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"curve holds a non-number: {value!r}")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise MeasureError("temperatures must rise")


def box_tc_ppm(temps, volts):
    """Box-method coefficient in ppm/C: spread over the mean, divided by the temperature span."""
    _check_curve(temps, volts)
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise MeasureError(f"mean voltage {mean} is not positive")
    return (max(volts) - min(volts)) / mean / (temps[-1] - temps[0]) * 1e6


def slope_uv_per_c(temps, volts):
    """Least-squares slope in uV/C."""
    _check_curve(temps, volts)
    count = len(temps)
    mean_t = sum(temps) / count
    mean_v = sum(volts) / count
    num = sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, volts))
    den = sum((t - mean_t) ** 2 for t in temps)
    return num / den * 1e6


def upturn_mv(temps, volts, fit_top=40, at=70):
    """VREF at `at` minus the straight line fitted up to `fit_top`, in mV.

    The fit must span at least two temperatures, and `at` must be one of the curve's own.
    """
    _check_curve(temps, volts)
    fitted = [(t, v) for t, v in zip(temps, volts) if t <= fit_top]
    if len(fitted) < 2:
        raise MeasureError(f"fewer than two temperatures up to {fit_top} C")
    if at not in temps:
        raise MeasureError(f"the curve has no point at {at} C")
    fit_temps, fit_volts = zip(*fitted)
    slope = slope_uv_per_c(fit_temps, fit_volts) * 1e-6
    mean_t = sum(fit_temps) / len(fit_temps)
    mean_v = sum(fit_volts) / len(fit_volts)
    line = mean_v + slope * (at - mean_t)
    return (volts[list(temps).index(at)] - line) * 1e3


def reversals(volts):
    """Number of code steps where VREF falls, since VREF must rise with the code."""
    if len(volts) < 2:
        raise MeasureError("need at least two codes")
    return sum(1 for lower, upper in zip(volts, volts[1:]) if upper < lower)


def smallest_step(volts):
    """Smallest step between neighbouring codes, and the code it leaves."""
    if len(volts) < 2:
        raise MeasureError("need at least two codes")
    steps = [upper - lower for lower, upper in zip(volts, volts[1:])]
    code = min(range(len(steps)), key=lambda index: steps[index])
    return steps[code], code


def best_code(tcs):
    """Code with the lowest coefficient; the lower code wins a tie."""
    if not tcs:
        raise MeasureError("no codes")
    codes = sorted(tcs)
    return min(codes, key=lambda code: (tcs[code], code))
