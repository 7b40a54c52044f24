"""Trim search over the 64 codes of the reference core."""
import os
import sys

from varve.measure import box_tc_ppm, best_code, reversals, smallest_step
from varve.spicerun import SimulationError, read_columns, run_deck

CODES = 64
BITS = 6
TEMP_START, TEMP_STOP, TEMP_STEP = 0, 70, 5
ROOM = 27
SLOPE_CODES = [0, 1] + list(range(9, 64, 9))  # end-point slopes at 0 and 70 C
CHECK_CODE = 32
CHECK_TOLERANCE_V = 1e-6  # same mismatch in both sessions: VREF must repeat to 1 uV
MAX_SWEEPS = CODES  # bound on the outward walk, counted in sweeps


def gate_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def bit_expression(bit, vdd):
    """B-source value that drives gate `bit` from the swept code on node `code`."""
    whole = "floor(v(code)+0.5)"
    return f"{vdd}*(floor({whole}/{2 ** bit}) - 2*floor({whole}/{2 ** (bit + 1)}))"


def deck_head(header, netlist, root, vdd):
    lines = [
        "* varve_core trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/varve_nstage.spice",
        f".include {root}/spice/varve_core.spice",
        ".option gmin=1e-15",
        f"vsupply vdd 0 {vdd}",
        "vcode code 0 0",
        "xcore vdd 0 vref vctat vptat1 g0 g1 g2 g3 g4 g5 varve_core",
    ]
    # Each gate pin sits behind 10 kOhm, as a logic output would
    for bit in range(BITS):
        lines.append(f"bg{bit} d{bit} 0 v = {bit_expression(bit, vdd)}")
        lines.append(f"rg{bit} d{bit} g{bit} 10k")
    lines += [".control", "set wr_singlescale"]
    return lines


def first_deck(header, netlist, root, vdd):
    """All codes at 27 C, then the slope codes at 0 and 70 C."""
    # Every ngspice session includes the same header, so every deck of a run draws the
    # same mismatch; read_check holds the sweep decks to the first one at code 32.
    lines = deck_head(header, netlist, root, vdd)
    lines += [
        f"option temp={ROOM}",
        f"dc vcode 0 {CODES - 1} 1",
        "wrdata room.txt v(vref) v(vctat) v(vptat1)",
    ]
    for code in SLOPE_CODES:
        lines += [
            f"alter vcode dc = {code}",
            f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STOP - TEMP_START}",
            f"wrdata ends{code}.txt v(vref) v(vctat) v(vptat1)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(header, netlist, root, vdd, codes):
    """Full temperature sweeps at the given codes, and code 32 at 27 C as a check."""
    lines = deck_head(header, netlist, root, vdd)
    for code in codes:
        lines += [
            f"alter vcode dc = {code}",
            f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}",
            f"wrdata sweep{code}.txt v(vref) v(vctat) v(vptat1)",
        ]
    lines += [
        f"option temp={ROOM}",
        f"dc vcode {CHECK_CODE} {CHECK_CODE} 1",
        "wrdata check.txt v(vref) v(vctat) v(vptat1)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_level(label, row, vdd):
    """A loop stuck at zero current, or a false operating point, breaks the order of the nodes."""
    vref, vctat, vptat1 = row
    if not (0.1 < vctat < vptat1 < vref and 0.45 < vref < vdd - 0.2):
        raise SimulationError(
            f"{label}: VREF {vref:.4f} V, VPTAT1 {vptat1:.4f} V, VCTAT {vctat:.4f} V "
            "is not a working point"
        )


def _wrdata_rows(folder, name, count, vdd):
    # wrdata with one scale column: scale, vref, vctat, vptat1
    rows = read_columns(os.path.join(folder, name), 4)
    if len(rows) != count:
        raise SimulationError(f"{name}: {len(rows)} points, expected {count}")
    for row in rows:
        check_level(f"{name} at {row[0]:g}", row[1:], vdd)
    return rows


def read_room(folder, vdd):
    rows = _wrdata_rows(folder, "room.txt", CODES, vdd)
    for code, row in enumerate(rows):
        if round(row[0]) != code:
            raise SimulationError(f"room.txt: row {code} holds code {row[0]:g}")
    return [row[1] for row in rows]


def end_slope(temps, volts):
    """End-point slope in uV/C."""
    return (volts[-1] - volts[0]) / (temps[-1] - temps[0]) * 1e6


def read_ends(folder, vdd):
    """End-point slopes in uV/C at the slope codes."""
    slopes = {}
    for code in SLOPE_CODES:
        low, high = _wrdata_rows(folder, f"ends{code}.txt", 2, vdd)
        if abs(low[0] - TEMP_START) > 1e-6 or abs(high[0] - TEMP_STOP) > 1e-6:
            raise SimulationError(f"ends{code}.txt does not hold {TEMP_START} and {TEMP_STOP} C")
        slopes[code] = end_slope([low[0], high[0]], [low[1], high[1]])
    return slopes


def read_sweep(folder, code, vdd):
    expected = (TEMP_STOP - TEMP_START) // TEMP_STEP + 1
    rows = _wrdata_rows(folder, f"sweep{code}.txt", expected, vdd)
    temps = [row[0] for row in rows]
    if abs(temps[0] - TEMP_START) > 1e-6 or abs(temps[-1] - TEMP_STOP) > 1e-6:
        raise SimulationError(f"sweep{code}.txt runs from {temps[0]:g} to {temps[-1]:g} C")
    return temps, [row[1] for row in rows]


def read_check(folder, vdd, room):
    rows = _wrdata_rows(folder, "check.txt", 1, vdd)
    if abs(rows[0][1] - room[CHECK_CODE]) > CHECK_TOLERANCE_V:
        raise SimulationError(
            f"code {CHECK_CODE} at 27 C gave {rows[0][1]:.7f} V in the sweep deck and "
            f"{room[CHECK_CODE]:.7f} V in the first deck: the sessions differ"
        )


def predict_code(slopes):
    """Code where the interpolated end-point slope first crosses zero, clamped to the range."""
    codes = sorted(slopes)
    if slopes[codes[0]] >= 0:
        return codes[0]
    if slopes[codes[-1]] <= 0:
        return CODES - 1
    for low, high in zip(codes, codes[1:]):
        if slopes[low] < 0 <= slopes[high]:
            fraction = -slopes[low] / (slopes[high] - slopes[low])
            return int(round(low + fraction * (high - low)))
    raise SimulationError(f"end-point slopes do not cross zero: {slopes}")


def first_codes(predicted):
    return sorted({max(0, min(CODES - 1, predicted + step)) for step in (-1, 0, 1)})


def next_code(tcs):
    """The next code outward while the best lies on the edge of those swept, else None."""
    best = best_code(tcs)
    low, high = min(tcs), max(tcs)
    if best == low and low > 0:
        return low - 1
    if best == high and high < CODES - 1:
        return high + 1
    return None


def analyse(sweeps, room, slopes):
    """Figures from the swept codes, VREF at 27 C for all codes, and end-point slopes."""
    tcs = {code: box_tc_ppm(*sweeps[code]) for code in sweeps}
    best = best_code(tcs)
    ends = dict(slopes)
    ends.update({code: end_slope(*sweeps[code]) for code in sweeps})
    for needed in (0, 1, CODES - 1):
        if needed not in ends:
            raise SimulationError(f"no end-point slope at code {needed}")
    step, step_code = smallest_step(room)
    return {
        "tc_ppm": tcs[best],
        "best_code": best,
        "reversals": reversals(room),
        "slope_below_uv_per_c": ends[best] - ends[0],
        "slope_above_uv_per_c": ends[CODES - 1] - ends[best],
        "slope_step0_uv_per_c": ends[1] - ends[0],
        "min_step_uv": step * 1e6,
        "min_step_code": step_code,
        "vref_best_v": room[best],
        "vref_mid_v": room[CODES // 2],
        "codes_swept": len(sweeps),
    }


# Every DC point of the core costs a full gmin-stepping operating point in ngspice (about
# 2800 Newton iterations at gmin = 1e-15), so full 15-temperature sweeps are run only at
# the code predicted from the end-point slopes, its two neighbours, and any code further
# out while the lowest box coefficient lies on the edge of those swept.
def search(run_sweeps, slopes):
    sweeps = dict(run_sweeps(first_codes(predict_code(slopes))))
    while len(sweeps) < MAX_SWEEPS:
        code = next_code({c: box_tc_ppm(*sweeps[c]) for c in sweeps})
        if code is None:
            return sweeps
        sweeps.update(run_sweeps([code]))
    raise SimulationError(f"no interior best code after {MAX_SWEEPS} sweeps")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    run_deck(folder, "trim_codes", first_deck(header, netlist, root, vdd))
    room = read_room(folder, vdd)
    slopes = read_ends(folder, vdd)
    rounds = []

    def run_sweeps(codes):
        name = f"trim_sweep{len(rounds)}"
        rounds.append(codes)
        run_deck(folder, name, sweep_deck(header, netlist, root, vdd, codes))
        read_check(folder, vdd, room)
        return {code: read_sweep(folder, code, vdd) for code in codes}

    sweeps = search(run_sweeps, slopes)
    figures = analyse(sweeps, room, slopes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
