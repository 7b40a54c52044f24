"""The core's model against its transistors: fit from operating points and an .ac run, then
the compiled Verilog-A model over temperature and code."""
import math
import os
import sys

from model import fit
from varve.spicerun import SimulationError, read_columns, run_deck
from varve.trim_search import BITS, OPTIONS, check_level, read_nodesets

ROOM = 27
ANCHOR_CODE = 32
CODES = (0, 32, 63)
# simulated too, but left out of the fit, to show how the log law carries between codes
HELD_OUT_CODE = 16
TEMPS = (0, 10, 20, 27, 30, 40, 50, 60, 70)
COLUMNS = "v(tnode) v(vref) v(vctat) v(vptat1)"
AC_START_HZ = 0.01
AC_STOP_HZ = 1e3
OSDI = os.path.join("build", "model", "varve_ref.osdi")
MODEL_TEMPS = (0, 70, 1)
# the compiled model and model/fit.py hold the same equations
SAME_EQUATIONS_V = 1e-7


def core_deck(header, netlist, vdd, code, temps, data, nodesets=(), dump=None, ac=None):
    """One session at one code: an operating point at each temperature.

    With `ac`, the session ends with an .ac run from vdd at that temperature.
    """
    lines = [
        f"* varve_core model fit, code {code}",
        f".include {header}",
        f".include {netlist}",
        OPTIONS,
        f"vsupply vdd 0 dc {vdd} ac 1",
        "btemp tnode 0 v = temper",
        "xcore vdd 0 vref vctat vptat1 pg g0 g1 g2 g3 g4 g5 varve_core",
    ]
    # each gate pin behind 10 kOhm, as a logic output would
    for bit in range(BITS):
        lines.append(f"vg{bit} d{bit} 0 {vdd if (code >> bit) & 1 else 0}")
        lines.append(f"rg{bit} d{bit} g{bit} 10k")
    lines += list(nodesets)
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op"]
        if index == 0 and dump:
            lines.append(f"print all > {dump}")
        lines.append(f"wrdata {data} {COLUMNS}")
    if ac is not None:
        temp, ac_data = ac
        lines += [f"option temp={temp}", "op",
                  f"ac dec 10 {AC_START_HZ:g} {AC_STOP_HZ:g}",
                  "let gain_re = real(v(vref))", "let gain_im = imag(v(vref))",
                  "unset appendwrite", f"wrdata {ac_data} gain_re gain_im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(path, temps, vdd):
    """VREF, VCTAT and VPTAT1 by temperature from one session's wrdata file."""
    rows = read_columns(path, 5)
    if len(rows) != len(temps):
        raise SimulationError(f"{path}: {len(rows)} points, expected {len(temps)}")
    points = {}
    for temp, row in zip(temps, rows):
        if abs(row[1] - temp) > 1e-6:
            raise SimulationError(f"{path}: a point at {row[1]:g} C, expected {temp} C")
        check_level(f"{path}, {temp} C", row[2:], vdd)
        points[temp] = row[2:]
    return points


def read_ac(path):
    """Frequency and complex gain from vdd to vref."""
    rows = read_columns(path, 3)
    return [(row[0], complex(row[1], row[2])) for row in rows]


def simulate_core(folder, header, netlist, vdd, corner_temp):
    def fresh(*names):
        for name in names:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))

    # From no starting point: ngspice's gmin stepping finds the working point
    fresh("anchor.txt", "anchor_nodes.txt")
    run_deck(folder, "model_anchor",
             core_deck(header, netlist, vdd, ANCHOR_CODE, [ROOM], "anchor.txt", dump="anchor_nodes.txt"))
    read_points(os.path.join(folder, "anchor.txt"), [ROOM], vdd)

    temps = sorted(set(TEMPS) | {corner_temp})
    points = {}
    response = None
    for code in CODES + (HELD_OUT_CODE,):
        data, ac_data = f"core_{code}.txt", f"core_{code}_ac.txt"
        fresh(data, ac_data)
        nodesets = read_nodesets(os.path.join(folder, "anchor_nodes.txt"), [code])
        ac = (corner_temp, ac_data) if code == ANCHOR_CODE else None
        run_deck(folder, f"model_core_{code}",
                 core_deck(header, netlist, vdd, code, temps, data, nodesets, ac=ac))
        points[code] = read_points(os.path.join(folder, data), temps, vdd)
        if ac:
            response = read_ac(os.path.join(folder, ac_data))
    return temps, points, response


def model_deck(params, vdd, corner_temp, data, ac_data):
    """The compiled model at every code over 0 to 70 C, and its supply gain at 100 Hz."""
    values = " ".join(f"{name}={params[name]:.12g}" for name in fit.NAMES)
    lines = [
        "* varve_ref model over temperature and code",
        f".model core varve_ref {values}",
        f"vsupply vdd 0 dc {vdd} ac 1",
    ]
    lines += [f"n{code} vdd 0 vref{code} core code={code}" for code in range(fit.CODES)]
    first, last, step = MODEL_TEMPS
    nodes = " ".join(f"v(vref{code})" for code in range(fit.CODES))
    lines += [
        ".control", "set wr_singlescale",
        f"dc temp {first} {last} {step}",
        f"wrdata {data} {nodes}",
        f"option temp={corner_temp}",
        "ac lin 1 100 100",
        "let gain_re = real(v(vref32))", "let gain_im = imag(v(vref32))",
        f"wrdata {ac_data} gain_re gain_im",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def simulate_model(folder, params, vdd, corner_temp):
    """VREF of the compiled model by temperature and code, and its gain at 100 Hz."""
    osdi = os.path.abspath(OSDI)
    if not os.path.exists(osdi):
        raise SimulationError(f"{OSDI} is not built (make model)")
    data, ac_data = "model_sweep.txt", "model_ac.txt"
    for name in (data, ac_data):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run_deck(folder, "model_sweep", model_deck(params, vdd, corner_temp, data, ac_data),
             init=[f"osdi {osdi}"])
    first, last, step = MODEL_TEMPS
    temps = list(range(first, last + 1, step))
    rows = read_columns(os.path.join(folder, data), fit.CODES + 1)
    if [round(row[0], 6) for row in rows] != temps:
        raise SimulationError(f"{data}: the sweep's temperatures are not {first} to {last} C")
    sweep = {temp: row[1:] for temp, row in zip(temps, rows)}
    (row,) = read_columns(os.path.join(folder, ac_data), 3)
    if abs(row[0] - 100) > 1e-6:
        raise SimulationError(f"{ac_data}: the gain is at {row[0]:g} Hz, not 100 Hz")
    return sweep, complex(row[1], row[2])


def gain_at(response, freq_hz):
    """The transistors' gain from vdd to vref at freq_hz, by log interpolation of |gain|."""
    for (low_f, low_g), (high_f, high_g) in zip(response, response[1:]):
        if low_f <= freq_hz <= high_f:
            share = math.log(freq_hz / low_f) / math.log(high_f / low_f)
            return math.exp(math.log(abs(low_g)) + share * math.log(abs(high_g) / abs(low_g)))
    raise SimulationError(f"the .ac run does not reach {freq_hz:g} Hz")


def largest_gap_mv(temps, by_temp, sweep, code):
    """Largest gap in mV between the compiled model and the transistors at one code."""
    gaps = []
    for temp in temps:
        if temp not in sweep:
            raise SimulationError(f"the model sweep has no point at {temp} C")
        gaps.append(abs(sweep[temp][code] - by_temp[temp][0]))
    return max(gaps) * 1e3


def same_equations_uv(params, sweep):
    """Largest gap in uV between the compiled model and model/fit.py; over 0.1 uV fails."""
    same = max(abs(sweep[temp][code] - fit.vref(params, temp, code))
               for temp in sweep for code in range(fit.CODES))
    if same > SAME_EQUATIONS_V:
        raise SimulationError(f"the compiled model is {same * 1e6:.3g} uV from model/fit.py")
    return same * 1e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    temps, points, response = simulate_core(folder, header, netlist, vdd, corner_temp)
    held_out = points.pop(HELD_OUT_CODE)
    data = {
        "vdd": vdd,
        "points": points,
        "ac": [(freq, gain.real, gain.imag) for freq, gain in response],
    }
    params = fit.fit(data)
    sweep, model_gain = simulate_model(folder, params, vdd, corner_temp)

    figures = {
        "vref_error_mv": max(largest_gap_mv(temps, points[code], sweep, code) for code in CODES),
        "vref_error_held_out_mv": largest_gap_mv(temps, held_out, sweep, HELD_OUT_CODE),
        "zero_slope_code": fit.zero_slope_code(params),
        "vref_mid_27c_v": sweep[ROOM][ANCHOR_CODE],
        "trim_range_27c_mv": (sweep[ROOM][fit.CODES - 1] - sweep[ROOM][0]) * 1e3,
        "psrr_100hz_db": -20 * math.log10(abs(model_gain)),
        "core_psrr_100hz_db": -20 * math.log10(gain_at(response, 100)),
        "model_python_gap_uv": same_equations_uv(params, sweep),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in fit.NAMES:
        print(f"fit_{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, fit.ModelError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
