"""Trim code of one varve-reference part from its test-pin readings at two temperatures."""
import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

CODES = 64
BASE_UNITS = 8

# Levels that a working part can show at the test pin. They are wider than any corner of
# the trim search, so only a wrong probe, a dead part or a garbled reading falls outside.
VCTAT_RANGE_V = (0.1, 0.6)
VREF_RANGE_V = (0.5, 1.0)
TEMP_RANGE_C = (-40.0, 125.0)

# Two readings 20 C apart with 0.5 mV of error each already leave 35 uV/C of slope
# error, about seven codes near the middle of the trim, so closer temperatures are refused.
MIN_SPAN_C = 20.0

# Waits after each change before the test pin is read. The testmode bench reads VREF
# within 0.3 mV 1 ms after a probe change, and the trimstep bench within a few
# microvolts 10 ms after a code change from 63 to 0, the largest step.
PROBE_WAIT_S = 5e-3
CODE_WAIT_S = 10e-3

# Three codes or more let the fit take the on units' leakage slope. Each code averages
# out more of the tester's reading error, and the codes are densest where the trim
# search has put the zero-slope code.
SEQUENCE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 32, 40, 48, CODES - 1)

COLUMNS = ("temp_c", "code", "vref", "vctat")
OPTIONAL_COLUMNS = ("vptat1",)


class TrimError(ValueError):
    """Readings that cannot come from a working part, or a fit that cannot choose a code."""


@dataclass(frozen=True)
class Reading:
    temp_c: float
    code: int
    vref: float
    vctat: float
    vptat1: float = None


@dataclass(frozen=True)
class TrimFit:
    ctat_slope: float
    ptat_slope0: float
    log_slope: float
    leak_slope: float
    code: int
    in_range: bool

    def vref_slope(self, code):
        """VREF slope over temperature at `code`, in V/C."""
        code = np.asarray(code, dtype=float)
        return self.ctat_slope + self.ptat_slope0 + self.log_slope * trim_log(code) + self.leak_slope * code

    def zero_slope_code(self):
        """The code, not rounded, at which the fitted VREF slope crosses zero, or NaN if it never does."""
        low, high = 1e-9 - BASE_UNITS, float(CODES - 1)
        if self.vref_slope(low) > 0:
            return math.nan
        while self.vref_slope(high) < 0:
            high *= 2
            if high > 1e6:
                return math.nan
        return optimize.brentq(lambda code: float(self.vref_slope(code)), low, high, xtol=1e-9)


def trim_log(code):
    return np.log((BASE_UNITS + np.asarray(code, dtype=float)) / BASE_UNITS)


def tester_steps(codes=SEQUENCE_CODES, temps_c=(0.0, 70.0)):
    """The tester's steps as (action, setting, wait in seconds before the next step).

    Each insertion starts on the code that the one before ended on, and the probes
    alternate, so every code costs one code change and one probe change.
    """
    names = {"vctat": "1 (VCTAT)", "vref": "0 (VREF)"}
    steps = []
    order = list(codes)
    for temp in temps_c:
        steps.append(("set temperature", f"{temp:g} C, soaked, read at the part", 0.0))
        probes = ["vctat", "vref"]
        for position, code in enumerate(order):
            steps.append(("write trim", f"code {code}", CODE_WAIT_S))
            if position == 0:
                steps.append(("test_en high, probe_sel", names[probes[0]], PROBE_WAIT_S))
            for number, probe in enumerate(probes):
                if number:
                    steps.append(("probe_sel", names[probe], PROBE_WAIT_S))
                steps.append(("read test pin", f"{probe} at code {code}", 0.0))
            probes.reverse()
        steps.append(("test_en low", "", 0.0))
        order.reverse()
    steps.append(("fit, write the chosen code", "", 0.0))
    return steps


def _number(text, column, row):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"row {row}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"row {row}: {column} is not finite: {text!r}")
    return value


def _code(text, row):
    if isinstance(text, str):
        text = text.strip()
        if not (text.isascii() and text.isdigit()):
            raise TrimError(f"row {row}: code is not a whole number: {text!r}")
        code = int(text)
    elif isinstance(text, (int, np.integer)) and not isinstance(text, bool):
        code = int(text)
    else:
        raise TrimError(f"row {row}: code is not a whole number: {text!r}")
    if not 0 <= code < CODES:
        raise TrimError(f"row {row}: code {code} is outside 0 to {CODES - 1}")
    return code


def check_reading(values, row):
    """A Reading from one row of column values, or TrimError naming the row."""
    for column in COLUMNS:
        if column not in values or values[column] is None or str(values[column]).strip() == "":
            raise TrimError(f"row {row}: {column} is missing")
    temp = _number(values["temp_c"], "temp_c", row)
    code = _code(values["code"], row)
    vref = _number(values["vref"], "vref", row)
    vctat = _number(values["vctat"], "vctat", row)
    vptat1 = values.get("vptat1")
    vptat1 = None if vptat1 is None or str(vptat1).strip() == "" else _number(vptat1, "vptat1", row)

    # order first, so that swapped probes are named as such
    if vptat1 is None:
        if not vctat < vref:
            raise TrimError(f"row {row}: VCTAT {vctat:.4f} V is not below VREF {vref:.4f} V")
    elif not vctat < vptat1 < vref:
        raise TrimError(
            f"row {row}: VCTAT {vctat:.4f} V, VPTAT1 {vptat1:.4f} V and VREF {vref:.4f} V are not in rising order"
        )
    if not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
        raise TrimError(f"row {row}: temperature {temp:g} C is outside {TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C")
    if not VREF_RANGE_V[0] <= vref <= VREF_RANGE_V[1]:
        raise TrimError(f"row {row}: VREF {vref:.4f} V is outside {VREF_RANGE_V[0]} to {VREF_RANGE_V[1]} V")
    if not VCTAT_RANGE_V[0] <= vctat <= VCTAT_RANGE_V[1]:
        raise TrimError(f"row {row}: VCTAT {vctat:.4f} V is outside {VCTAT_RANGE_V[0]} to {VCTAT_RANGE_V[1]} V")
    return Reading(temp, code, vref, vctat, vptat1)


def check_set(readings):
    """Refuse a set that cannot give both slopes at two codes."""
    if not readings:
        raise TrimError("no readings")
    seen = {}
    for index, reading in enumerate(readings, 1):
        key = (reading.code, reading.temp_c)
        if key in seen:
            raise TrimError(
                f"readings {seen[key]} and {index}: code {reading.code} is read twice at {reading.temp_c:g} C"
            )
        seen[key] = index

    by_code = {}
    for reading in readings:
        by_code.setdefault(reading.code, []).append(reading.temp_c)
    for code, temps in sorted(by_code.items()):
        span = max(temps) - min(temps)
        if span == 0:
            raise TrimError(f"code {code} is read only at {temps[0]:g} C, and its slope needs two temperatures")
        if span < MIN_SPAN_C:
            raise TrimError(f"code {code} is read over {span:g} C, less than the {MIN_SPAN_C:g} C its slope needs")
    if len(by_code) < 2:
        raise TrimError(f"only code {next(iter(by_code))} is read, and the trim law needs two codes")


def fit(readings):
    """Fit the CTAT slope, the PTAT slope and the trim law, and choose the code.

    VCTAT = a + m*(T - T0) and VREF - VCTAT = b[code] + s(code)*(T - T0) are solved
    together by least squares, with s(code) = p0 + k*ln((8 + code)/8) from two codes.
    From three codes on, s(code) also gets a term l*code, because each on trim unit adds
    about 1 uV/C of junction leakage slope over 0 to 70 C. More temperatures or codes than
    the law needs simply average.
    """
    check_set(readings)
    codes = sorted({reading.code for reading in readings})
    temps = np.array([reading.temp_c for reading in readings])
    centre = temps.mean()

    # unknowns: a, m, p0, k, l where three codes allow it, then b of each code
    terms = 5 if len(codes) >= 3 else 4
    count = terms + len(codes)
    rows, values = [], []
    for reading in readings:
        offset = reading.temp_c - centre
        ctat = np.zeros(count)
        ctat[0], ctat[1] = 1.0, offset
        rows.append(ctat)
        values.append(reading.vctat)

        total = ctat.copy()
        total[2] = offset
        total[3] = offset * trim_log(reading.code)
        if terms == 5:
            total[4] = offset * reading.code
        total[terms + codes.index(reading.code)] = 1.0
        rows.append(total)
        values.append(reading.vref)
    solution, _, rank, _ = linalg.lstsq(np.array(rows), np.array(values))
    if rank < count:
        raise TrimError("the readings do not separate the slopes of each code")
    ctat_slope, ptat_slope0, log_slope = solution[1:4]
    leak_slope = solution[4] if terms == 5 else 0.0
    levels = solution[terms:]
    result = TrimFit(float(ctat_slope), float(ptat_slope0), float(log_slope), float(leak_slope), 0, False)

    slopes = result.vref_slope(np.arange(CODES))
    if log_slope <= 0 or np.any(np.diff(slopes) <= 0):
        raise TrimError(
            f"the VREF slope does not rise with the code ({slopes[0] * 1e6:.1f} uV/C at code 0, "
            f"{slopes[-1] * 1e6:.1f} uV/C at code {CODES - 1}), which no working part shows"
        )
    if levels[-1] <= levels[0]:
        raise TrimError(f"VREF at code {codes[-1]} is not above VREF at code {codes[0]}")

    code = int(np.argmin(np.abs(slopes)))
    in_range = bool(slopes[0] <= 0 <= slopes[-1])
    return TrimFit(result.ctat_slope, result.ptat_slope0, result.log_slope, result.leak_slope, code, in_range)


def read_csv(path):
    """Readings from a tester CSV with the columns temp_c, code, vref, vctat and optionally vptat1."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        header = [name.strip() for name in reader.fieldnames or []]
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise TrimError(f"{path}: no column {', '.join(missing)} in the header")
        unknown = [name for name in header if name not in COLUMNS + OPTIONAL_COLUMNS]
        if unknown:
            raise TrimError(f"{path}: unknown column {', '.join(unknown)}")
        reader.fieldnames = header
        readings = []
        for row, values in enumerate(reader, 2):
            if None in values:
                raise TrimError(f"{path}: row {row} has more fields than the header")
            readings.append(check_reading(values, row))
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the trim code of one part from its test-pin readings.")
    parser.add_argument("readings", nargs="?", help="CSV with temp_c, code, vref, vctat (volts, C)")
    parser.add_argument("--sequence", action="store_true", help="print the tester's steps and exit")
    parser.add_argument("--verbose", action="store_true", help="print the fitted slopes too")
    arguments = parser.parse_args(argv)

    if arguments.sequence:
        for action, setting, wait in tester_steps():
            print(f"{action:24} {setting:40} wait {wait * 1e3:g} ms" if wait else f"{action:24} {setting}")
        return 0
    if not arguments.readings:
        parser.error("a readings file is needed")

    try:
        result = fit(read_csv(arguments.readings))
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    if arguments.verbose:
        print(f"ctat_slope_uv_per_c = {result.ctat_slope * 1e6:.2f}")
        print(f"ptat_slope_code0_uv_per_c = {result.ptat_slope0 * 1e6:.2f}")
        print(f"trim_slope_uv_per_c = {result.log_slope * 1e6:.2f}")
        print(f"leak_slope_uv_per_c = {result.leak_slope * 1e6:.3f}")
        print(f"vref_slope_uv_per_c = {result.vref_slope(result.code) * 1e6:.2f}")
    print(result.code)
    if not result.in_range:
        print(
            f"zero slope at code {result.zero_slope_code():.1f}, outside the trim range", file=sys.stderr
        )
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
