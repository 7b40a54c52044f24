"""Production trim on the core model over corners and mismatch draws, with the tester's reading error."""
import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from production import trim
from production.trim import Reading, TrimError
from varve.spicerun import SimulationError, read_columns
from varve.trim_search import CODES, GROUPS, TEMPS

CORNERS = ("tt", "slow", "fast")
TC_LIMIT_PPM = 150.0
CODE_LIMIT = 1
SEED = 1

# The tester's error, drawn independently for every reading: VREF and VCTAT each with a
# sigma of 0.5 mV, and the part's temperature with a sigma of 0.5 C once an insertion.
VOLT_ERROR_V = 0.5e-3
TEMP_ERROR_C = 0.5

# The procedure reads the part at its corner's own supply, so the supply terms of the
# model never enter and keep the corner's values without mismatch.
SUPPLY_TERMS = ("line_gain", "pole_hz", "coupling", "vdd0")
CORNER_VDD = {"tt": 1.8, "slow": 1.4, "fast": 1.95}
SAMPLE = re.compile(r"(tt|slow|fast)_sample_(\d+)")


class YieldError(RuntimeError):
    pass


def box_tc_ppm(curves):
    """Box coefficient of each row of VREF over TEMPS, in ppm/C."""
    return (curves.max(axis=-1) - curves.min(axis=-1)) / curves.mean(axis=-1) / (TEMPS[-1] - TEMPS[0]) * 1e6


def search_curves(folder):
    """VREF by code and temperature and VCTAT by temperature from one trim-search run folder."""
    vref = np.full((CODES, len(TEMPS)), np.nan)
    vctat = np.full(len(TEMPS), np.nan)
    for column, temp in enumerate(TEMPS):
        for group in GROUPS:
            for row in read_columns(os.path.join(folder, f"trim_{temp}c_{group}.txt"), 6):
                vref[int(round(row[1])), column] = row[3]
                vctat[column] = row[4]
    if np.isnan(vref).any() or np.isnan(vctat).any():
        raise YieldError(f"{folder}: not every code at every temperature")
    return vref, vctat


def search_points(folder):
    """The same run as the model's fit takes it: VREF, VCTAT and VPTAT1 by code and temperature."""
    points = {}
    for temp in TEMPS:
        for group in GROUPS:
            for row in read_columns(os.path.join(folder, f"trim_{temp}c_{group}.txt"), 6):
                points.setdefault(int(round(row[1])), {})[temp] = tuple(row[3:6])
    return {"points": points}


def model_curves(model, params):
    vref = np.array([[model.vref(params, temp, code) for temp in TEMPS] for code in range(CODES)])
    vctat = np.array([model.vctat(params, temp + model.KELVIN) for temp in TEMPS])
    return vref, vctat


def trim_once(vref, vctat, codes, rng, volt_error, temp_error):
    """The procedure on one part: readings at 0 and 70 C with the tester's error, and its code."""
    readings = []
    for temp in (TEMPS[0], TEMPS[-1]):
        column = TEMPS.index(temp)
        read_temp = temp + rng.normal(0.0, temp_error)
        for code in codes:
            readings.append(Reading(
                float(read_temp), int(code),
                float(vref[code, column] + rng.normal(0.0, volt_error)),
                float(vctat[column] + rng.normal(0.0, volt_error)),
            ))
    return trim.fit(readings)


def judge(label, vref, vctat, codes, rng, volt_error, temp_error):
    """One part's result: best code, chosen code, their coefficients and what was missed."""
    tcs = box_tc_ppm(vref)
    best = int(np.argmin(tcs))
    try:
        result = trim_once(vref, vctat, codes, rng, volt_error, temp_error)
    except TrimError as error:
        return {"label": label, "best": best, "best_tc": tcs[best], "code": None, "tc": math.nan,
                "misses": [f"refused: {error}"]}
    misses = []
    if tcs[result.code] > TC_LIMIT_PPM:
        misses.append(f"box TC {tcs[result.code]:.1f} ppm/C over {TC_LIMIT_PPM:g}")
    if abs(result.code - best) > CODE_LIMIT:
        misses.append(f"code {result.code - best:+d} from the best")
    return {"label": label, "best": best, "best_tc": tcs[best], "code": result.code,
            "tc": tcs[result.code], "misses": misses}


def fit_runs(model, folder):
    """The model's parameters fitted to each trim-search run in `folder`, by run name."""
    fits = {}
    for path in sorted(glob.glob(os.path.join(folder, "*"))):
        name = os.path.basename(path)
        if name in CORNERS or SAMPLE.fullmatch(name):
            try:
                fits[name] = model.fit_temperature(search_points(path))
            except (SimulationError, ValueError) as error:
                raise YieldError(f"{path}: {error}") from None
    return fits


def mismatch_names(model):
    return [name for name in model.NAMES if name not in SUPPLY_TERMS]


def spreads(fits, names):
    """Each corner's mismatch as the covariance of its samples' parameters about the corner's own fit."""
    result = {}
    for corner in CORNERS:
        if corner not in fits:
            raise YieldError(f"no trim-search run of corner {corner}")
        nominal = np.array([fits[corner][name] for name in names])
        samples = [name for name in fits if SAMPLE.fullmatch(name) and name.startswith(corner + "_")]
        if len(samples) < 2:
            raise YieldError(f"corner {corner} has {len(samples)} mismatch samples, and a spread needs two")
        offsets = np.array([[fits[name][key] for key in names] for name in samples]) - nominal
        # about the corner's own run, not the samples' mean, so a shift of the mean counts too
        result[corner] = (offsets.T @ offsets / len(samples), len(samples))
    return result


def draw(params, covariance, names, rng, model):
    """One mismatch draw of the corner's parameters; leakage stays at or above zero, as in the fit."""
    offsets = rng.multivariate_normal(np.zeros(len(names)), covariance, method="eigh")
    drawn = dict(params)
    for name, offset in zip(names, offsets):
        drawn[name] = params[name] + offset
    drawn["leak"] = max(drawn["leak"], 0.0)
    low, high = model.LEAK_EA_RANGE
    drawn["leak_ea"] = min(max(drawn["leak_ea"], low), high)
    return drawn


def summary(corner, results):
    codes = [item for item in results if item["code"] is not None]
    tcs = [item["tc"] for item in codes]
    distance = [abs(item["code"] - item["best"]) for item in codes]
    return (
        f"{corner:6} {len(results):5} {sum(1 for item in results if item['misses']):6} "
        f"{sum(1 for item in results if any(m.startswith('box TC') for m in item['misses'])):7} "
        f"{sum(1 for d in distance if d > CODE_LIMIT):6} {len(results) - len(codes):8} "
        f"{max(tcs) if tcs else math.nan:9.1f} {max(distance) if distance else -1:8}"
    )


HEADER = "corner  parts  misses  tc_over  code>1  refused  worst_tc  worst_code_off"


def report(results_by_corner, out):
    for corner, results in results_by_corner.items():
        for item in results:
            if item["misses"]:
                chosen = "none" if item["code"] is None else f"{item['code']} ({item['tc']:.1f} ppm/C)"
                print(f"miss {item['label']}: best {item['best']} ({item['best_tc']:.1f} ppm/C), "
                      f"chosen {chosen}: {'; '.join(item['misses'])}", file=out)
    print(HEADER, file=out)
    for corner, results in results_by_corner.items():
        print(summary(corner, results), file=out)
    total = sum(len(results) for results in results_by_corner.values())
    missed = sum(1 for results in results_by_corner.values() for item in results if item["misses"])
    print(f"trim_yield_misses = {missed} of {total}", file=out)
    return missed


def search_corners(fits):
    """Corner parameters from the model's fit to the trim search's own corner runs."""
    corners = {}
    for corner in CORNERS:
        if corner not in fits:
            raise YieldError(f"no trim-search run of corner {corner}")
        corners[corner] = dict(fits[corner], line_gain=0.0, pole_hz=1.0, coupling=0.0, vdd0=CORNER_VDD[corner])
    return corners


def bench_corners(folder, model):
    """Corner parameters as the model bench printed them (fit_NAME = value) in each corner's run."""
    corners = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner, "command.log")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise YieldError(f"no model bench run of corner {corner}: {error}") from None
        params = {}
        for line in lines:
            name, equals, value = line.partition("=")
            name = name.strip()
            if equals and name.startswith("fit_"):
                try:
                    params[name[len("fit_"):]] = float(value)
                except ValueError:
                    raise YieldError(f"{path}: {line.strip()} is not a number") from None
        try:
            model.check_params(params)
        except ValueError as error:
            raise YieldError(f"{path}: {error}") from None
        corners[corner] = params
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of trim-search runs: tt, slow, fast and CORNER_sample_N")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--model-runs", help="folder of the model bench's runs, tt, slow and fast, "
                        "whose fitted parameters set the corners")
    source.add_argument("--search-corners", action="store_true",
                        help="set the corners from the model fitted to the trim search's corner runs")
    parser.add_argument("--transistors", action="store_true",
                        help="trim the trim-search curves themselves instead of model draws")
    parser.add_argument("--draws", type=int, default=300, help="mismatch draws a corner, or reading draws a run")
    parser.add_argument("--codes", default=",".join(str(code) for code in trim.SEQUENCE_CODES))
    parser.add_argument("--volt-error", type=float, default=VOLT_ERROR_V * 1e3, help="sigma in mV")
    parser.add_argument("--temp-error", type=float, default=TEMP_ERROR_C, help="sigma in C")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    codes = [int(code) for code in arguments.codes.split(",")]
    volt_error = arguments.volt_error * 1e-3
    rng = np.random.default_rng(arguments.seed)
    print(f"codes {codes}, reading error {arguments.volt_error:g} mV and {arguments.temp_error:g} C (sigma), "
          f"seed {arguments.seed}")

    results = {corner: [] for corner in CORNERS}
    if arguments.transistors:
        runs = sorted(path for path in glob.glob(os.path.join(arguments.runs, "*"))
                      if os.path.basename(path) in CORNERS or SAMPLE.fullmatch(os.path.basename(path)))
        if not runs:
            raise YieldError(f"{arguments.runs} holds no trim-search run")
        for path in runs:
            name = os.path.basename(path)
            vref, vctat = search_curves(path)
            for index in range(arguments.draws):
                results[name.split("_")[0]].append(
                    judge(f"{name} reading {index}", vref, vctat, codes, rng, volt_error, arguments.temp_error))
    else:
        from model import fit as model

        fits = fit_runs(model, arguments.runs)
        names = mismatch_names(model)
        if arguments.model_runs:
            corners = bench_corners(arguments.model_runs, model)
        elif arguments.search_corners:
            corners = search_corners(fits)
        else:
            raise YieldError("the model draws need --model-runs or --search-corners")
        for corner, (covariance, count) in spreads(fits, names).items():
            print(f"{corner}: spread from {count} mismatch samples, zero-slope code "
                  f"{model.zero_slope_code(corners[corner]):.1f} at the corner")
            for index in range(arguments.draws):
                params = draw(corners[corner], covariance, names, rng, model)
                vref, vctat = model_curves(model, params)
                results[corner].append(
                    judge(f"{corner} draw {index}", vref, vctat, codes, rng, volt_error, arguments.temp_error))
    report(results, sys.stdout)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (YieldError, SimulationError) as error:
        print(f"trim yield failed: {error}", file=sys.stderr)
        sys.exit(1)
