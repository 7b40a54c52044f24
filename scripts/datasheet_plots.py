"""Datasheet plots from the data files that the benches leave in a signoff run folder."""
import argparse
import glob
import math
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from varve.spicerun import SimulationError, read_columns  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CODES = 64
TEMPS = list(range(0, 71, 5))
TEST_EVENTS_MS = [5, 6, 7, 8, 9, 10, 11, 12, 17, 18, 23, 24]


class DataError(RuntimeError):
    pass


# readers

def printed_figures(log_path):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    if not os.path.exists(log_path):
        raise DataError(f"{log_path} was not written")
    figures = {}
    with open(log_path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def trim_points(folder):
    """VREF by (temperature, code) from every session file of one trim search run.

    The trim bench solves every code at 0, 27 and 70 C and whole curves only about the best
    code; `--full` solves every code everywhere. Both name their sessions trim_*.
    """
    points = {}
    for path in sorted(glob.glob(os.path.join(folder, "trim_*.txt"))):
        for row in read_columns(path, 6):
            code, temp = round(row[1]), round(row[2])
            if abs(row[1] - code) > 1e-6 or abs(row[2] - temp) > 1e-6:
                raise DataError(f"{path} holds code {row[1]} at {row[2]} C")
            points.setdefault((temp, code), row[3])
    return points


def point(points, folder, temp, code):
    if (temp, code) not in points:
        raise DataError(f"{folder}/trim_*.txt holds no VREF of code {code} at {temp} C")
    return points[(temp, code)]


def two_columns(path):
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def find_run(folders, bench, corner_folder, file_name):
    """The first of the folders whose run of `bench` at `corner_folder` holds `file_name`."""
    for folder in folders:
        path = os.path.join(folder, bench, corner_folder, file_name)
        if os.path.exists(path):
            return os.path.join(folder, bench, corner_folder)
    return None


# plots

def small_figure():
    return plt.subplots(figsize=(6.0, 3.6), dpi=100)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def plot_trim(folders, out):
    """VREF over temperature at the best code, and VREF and slope over the code."""
    curves = {}
    for corner in CORNERS:
        run = find_run(folders, "trim", corner, "trim_room_from0.txt")
        if run is None:
            print(f"no trim search run at {corner}")
            continue
        best = printed_figures(os.path.join(run, "command.log")).get("best_code")
        if best is None:
            raise DataError(f"{run}/command.log prints no best_code")
        curves[corner] = (run, int(best), trim_points(run))
    if not curves:
        return

    figure, axes = small_figure()
    for corner, (run, best, points) in curves.items():
        volts = [point(points, run, temp, best) * 1e3 for temp in TEMPS]
        axes.plot(TEMPS, volts, "o-", markersize=3, color=COLOURS[corner], label=f"{corner}, code {best}")
        print(f"temperature plot, {corner}: {run}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, os.path.join(out, "vref_temperature.png"))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    codes = list(range(CODES))
    for corner, (run, best, points) in curves.items():
        slopes = [(point(points, run, 70, code) - point(points, run, 0, code)) / 70 * 1e6 for code in codes]
        top.plot(codes, [point(points, run, 27, code) * 1e3 for code in codes], color=COLOURS[corner], label=corner)
        bottom.plot(codes, slopes, color=COLOURS[corner], label=corner)
        bottom.plot([best], [slopes[best]], "o", color=COLOURS[corner], markersize=4)
    top.set_ylabel("VREF at 27 C (mV)")
    bottom.set_ylabel("Slope, 0 to 70 C (uV/C)")
    bottom.set_xlabel("Trim code")
    bottom.axhline(0, color="black", linewidth=0.6)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.legend()
    save(figure, os.path.join(out, "vref_code.png"))


def plot_psrr(folders, out):
    figure, axes = small_figure()
    found = False
    for corner in CORNERS:
        run = find_run(folders, "psrr", f"{corner}_vdd_1.4", "psrr_ac.txt")
        if run is None:
            print(f"no psrr data at {corner}")
            continue
        frequency, gain = two_columns(os.path.join(run, "psrr_ac.txt"))
        if min(gain) <= 0:
            raise DataError(f"{run}/psrr_ac.txt holds a gain that is not positive")
        axes.semilogx(frequency, [-20 * math.log10(value) for value in gain], color=COLOURS[corner], label=corner)
        print(f"psrr plot, {corner}: {run}")
        found = True
    if not found:
        plt.close(figure)
        return
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR at 1.4 V (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, os.path.join(out, "psrr.png"))


def plot_noise(folders, out):
    figure, axes = small_figure()
    found = False
    for corner in CORNERS:
        run = find_run(folders, "noise", corner, "noise_spectrum.txt")
        if run is None:
            print(f"no noise data at {corner}")
            continue
        frequency, density = two_columns(os.path.join(run, "noise_spectrum.txt"))
        axes.loglog(frequency, [value * 1e9 for value in density], color=COLOURS[corner], label=corner)
        print(f"noise plot, {corner}: {run}")
        found = True
    if not found:
        plt.close(figure)
        return
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, os.path.join(out, "noise.png"))


def plot_test_mode(folders, out, corner="tt"):
    run = find_run(folders, "testmode", corner, "testmode_tran.txt")
    if run is None:
        print(f"no testmode data at {corner}")
        return
    rows = read_columns(os.path.join(run, "testmode_tran.txt"), 4)
    time_ms = [row[0] * 1e3 for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    top.plot(time_ms, [row[3] for row in rows], color="tab:purple", label="test_out")
    top.plot(time_ms, [row[1] for row in rows], color="tab:blue", label="vref")
    top.set_ylabel("Voltage (V)")
    top.legend(loc="lower right")
    # The two cores power up apart, so their difference means nothing before the first event.
    settled = [row for row in rows if row[0] * 1e3 >= TEST_EVENTS_MS[0] - 1]
    bottom.plot([row[0] * 1e3 for row in settled], [(row[1] - row[2]) * 1e3 for row in settled], color="tab:blue")
    bottom.set_ylabel("VREF move (mV)")
    bottom.set_xlabel("Time (ms)")
    bottom.set_ylim(-1.5, 1.5)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        for event in TEST_EVENTS_MS:
            axes.axvline(event, color="grey", linewidth=0.5, linestyle=":")
    print(f"test mode plot, {corner}: {run}")
    save(figure, os.path.join(out, "test_mode.png"))


# VREF spread at 27 C

def vref_spread(folders):
    """VREF at 27 C of every trim search run, by corner: at mid code and at the best code."""
    for folder in folders:
        trim = os.path.join(folder, "trim")
        if not os.path.isdir(trim):
            continue
        for figure, label in (("vref_mid_v", "untrimmed, mid code"), ("vref_best_v", "at the best code")):
            print(f"VREF at 27 C, {label} ({figure}), from {trim}")
            for corner in CORNERS:
                print(f"  {corner}: " + _spread_line(trim, corner, figure))
        return


def _spread_line(trim, corner, figure):
    def value(run):
        number = printed_figures(os.path.join(trim, run, "command.log")).get(figure)
        if number is None:
            raise DataError(f"{trim}/{run}/command.log prints no {figure}")
        return number * 1e3

    line = f"{value(corner):.2f} mV"
    samples = [value(name) for name in sorted(os.listdir(trim)) if re.fullmatch(rf"{corner}_sample_\d+", name)]
    if len(samples) > 1:
        line += (f", {len(samples)} samples from {min(samples):.2f} to {max(samples):.2f} mV,"
                 f" mean {statistics.mean(samples):.2f}, sigma {statistics.stdev(samples):.2f}")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/varve/spec"],
                        help="signoff spec folders, searched in order for each bench's data")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    for folder in args.runs:
        if not os.path.isdir(folder):
            raise DataError(f"{folder} is not a folder")
    os.makedirs(args.out, exist_ok=True)
    plot_trim(args.runs, args.out)
    plot_psrr(args.runs, args.out)
    plot_noise(args.runs, args.out)
    plot_test_mode(args.runs, args.out)
    vref_spread(args.runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, SimulationError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
