"""Trim search on the reference core: every code over 0 to 70 C, best code by the box method."""
import os
import sys

from varve.measure import best_code, box_tc_ppm, reversals, slope_uv_per_c, smallest_step
from varve.spicerun import SimulationError, read_columns, run_deck

CODES = range(64)
TEMP_START, TEMP_STOP, TEMP_STEP = 0, 70, 5
ROOM = 27
BITS = 6


def gate_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def deck_text(header, netlist, root, vdd):
    lines = [
        "* varve_core trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/varve_nstage.spice",
        f".include {root}/spice/varve_core.spice",
        ".option gmin=1e-15",
        f"vsupply vdd 0 {vdd}",
        "xcore vdd 0 vref vctat vptat1 g0 g1 g2 g3 g4 g5 varve_core",
    ]
    # Gate pins sit behind 10 kOhm, as a logic output would
    for bit in range(BITS):
        lines.append(f"vg{bit} d{bit} 0 0")
        lines.append(f"rg{bit} d{bit} g{bit} 10k")
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for code in CODES:
        for bit, level in enumerate(gate_levels(code, vdd)):
            lines.append(f"alter vg{bit} dc = {level}")
        lines.append(f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}")
        lines.append(f"wrdata sweep{code}.txt v(vref) v(vctat)")
        lines.append(f"dc temp {ROOM} {ROOM} 1")
        lines.append(f"wrdata room{code}.txt v(vref)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(folder, code, vdd):
    rows = read_columns(os.path.join(folder, f"sweep{code}.txt"), 3)
    expected = (TEMP_STOP - TEMP_START) // TEMP_STEP + 1
    if len(rows) != expected:
        raise SimulationError(f"code {code}: {len(rows)} temperatures, expected {expected}")
    temps = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    check_level(code, vref, vdd)
    return temps, vref


def read_room(folder, code, vdd):
    rows = read_columns(os.path.join(folder, f"room{code}.txt"), 2)
    if len(rows) != 1:
        raise SimulationError(f"code {code}: {len(rows)} room-temperature points, expected 1")
    check_level(code, [rows[0][1]], vdd)
    return rows[0][1]


def check_level(code, volts, vdd):
    # A loop stuck at zero current leaves VREF near a rail
    for value in volts:
        if not 0.3 < value < vdd - 0.2:
            raise SimulationError(f"code {code}: VREF of {value:.4f} V is off the working range")


def analyse(sweeps, room):
    """Figures from per-code temperature sweeps and room-temperature values."""
    tcs = {code: box_tc_ppm(*sweeps[code]) for code in sweeps}
    best = best_code(tcs)
    slopes = {code: slope_uv_per_c(*sweeps[code]) for code in sweeps}
    ordered = [room[code] for code in sorted(room)]
    step, step_code = smallest_step(ordered)
    first, last = min(sweeps), max(sweeps)
    return {
        "tc_ppm": tcs[best],
        "best_code": best,
        "reversals": reversals(ordered),
        "slope_below_uv_per_c": slopes[best] - slopes[first],
        "slope_above_uv_per_c": slopes[last] - slopes[best],
        "slope_step0_uv_per_c": slopes[first + 1] - slopes[first],
        "min_step_uv": step * 1e6,
        "min_step_code": step_code,
        "vref_best_v": room[best],
        "vref_mid_v": room[32],
        "tc_mid_ppm": tcs[32],
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    text = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, vdd)
    run_deck(folder, "trim", text)
    sweeps, room = {}, {}
    for code in CODES:
        sweeps[code] = read_sweep(folder, code, vdd)
        room[code] = read_room(folder, code, vdd)
    for name, value in analyse(sweeps, room).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
