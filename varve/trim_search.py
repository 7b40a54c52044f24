"""Trim search over the 64 codes of the reference core.

Every code is solved at 0, 27 and 70 C, and the codes about the best one at the 15
temperatures from 0 to 70 C in steps of 5 C; `open_codes` proves that no code outside them
can have a lower box coefficient (`--full` solves every code at every temperature). The
figures are the box coefficient at the best code, its upturn at 70 C over the line fitted
from 0 to 40 C, the end-point slopes at codes 0, 1, 63 and the best one, and the reversals
and smallest step of VREF over the codes at 27 C.
"""
import os
import re
import sys

from varve.measure import box_tc_ppm, best_code, reversals, smallest_step, upturn_mv
from varve.spicerun import SimulationError, read_columns, run_deck

CODES = 64
BITS = 6
TEMPS = list(range(0, 71, 5))
ROOM = 27
ANCHOR_CODE = 32
# Both sessions at 27 C solve code 32 in the same circuit from different starting points:
# Newton stops within reltol (70 uV at 0.7 V), while another mismatch draw moves VREF by mV.
ANCHOR_TOLERANCE_V = 100e-6
# reltol = 1e-4 holds VREF to tens of microvolts on nodes of about 1e8 Ohm, and itl1 gives
# Newton room before ngspice falls back to gmin stepping. abstol of 1 fA, because the
# default 1 pA accepted a dead state (VREF 0.8 mV) at one point after failed gmin and
# source stepping.
OPTIONS = ".option gmin=1e-15 reltol=1e-4 itl1=2000 abstol=1e-15"
# Nodes that the bench drives: the code, its bit decoders and gate pins, the temperature.
DRIVEN = re.compile(r"(code|tnode|vdd|[dg][0-5])")
# A trim segment's two islands sit at d1 and s1 with its bit high and on the clamp line
# with it low. Copied from another code's solution they start on the wrong level, and left
# out they start at 0 V: either way Newton failed at nearly every code of a session and fell
# back to gmin stepping, several seconds a point. So an island starts on the clamp line
# where its bit is low at every code of the session, and at d1 or s1 otherwise, from where
# an off island still settles. The schematic names an island xstage2.xtrim.upper0 and the
# flat extraction xstage2_xtrim_upper0, and d1, s1 and clamp follow the same pattern.
ISLAND = re.compile(r"(.*?)([._])xtrim[._](upper|lower)([0-5])")
ON_LEVEL = {"upper": "d1", "lower": "s1"}
OFF_LEVEL = "clamp"
# Started from code 32, the codes under 32 fell back to gmin stepping at ss (about 9 s a
# point), and code 32 fell to the dead state at ss, 0 C. In halves by the top bit, the
# 16-unit segment still changed within a session and fell back at 15 codes of some slow
# sessions. So the codes go in four groups by the top two bits, and each group starts
# from the solution at its own first code.
GROUP = 16
GROUPS = {f"from{first}": list(range(first, first + GROUP)) for first in range(0, CODES, GROUP)}
COLUMNS = "v(code) v(tnode) v(vref) v(vctat) v(vptat1)"
# The window search chains the anchor code alone out from 27 C, one point a session, in
# steps of up to 10 C: (temperature, the one whose solution starts it).
CHAIN = [(20, ROOM), (10, 20), (0, 10), (35, ROOM), (45, 35), (55, 45), (65, 55), (70, 65)]
# The window's codes at the temperatures between the ends, each from the chain's solution
# at most 5 C away.
WINDOW_FROM = {ROOM: [25, 30], 20: [20, 15], 10: [10, 5], 35: [35, 40], 45: [45, 50],
               55: [55, 60], 65: [65]}
# Codes in the first window, about the code whose end points lie closest
WINDOW = 7


def gate_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def bit_expression(bit, vdd):
    """B-source value that drives gate `bit` from the code on node `code`."""
    whole = "floor(v(code)+0.5)"
    return f"{vdd}*(floor({whole}/{2 ** bit}) - 2*floor({whole}/{2 ** (bit + 1)}))"


def deck(header, netlist, vdd, points, data, nodesets=(), dumps=None):
    """One ngspice session: an operating point at each (temperature, code) of `points`.

    The session starts every point from `nodesets`, a solution already found, and prints
    all of its node voltages after the points named in `dumps` ({index: file}) for later
    sessions.
    """
    temps = sorted({temp for temp, _ in points})
    lines = [
        f"* varve_core trim search at {', '.join(str(temp) for temp in temps)} C",
        f".include {header}",
        f".include {netlist}",
        OPTIONS,
        f"vsupply vdd 0 {vdd}",
        "vcode code 0 0",
        "btemp tnode 0 v = temper",
        "xcore vdd 0 vref vctat vptat1 pg g0 g1 g2 g3 g4 g5 varve_core",
    ]
    # Each gate pin sits behind 10 kOhm, as a logic output would
    for bit in range(BITS):
        lines.append(f"bg{bit} d{bit} 0 v = {bit_expression(bit, vdd)}")
        lines.append(f"rg{bit} d{bit} g{bit} 10k")
    lines += list(nodesets)
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    current = None
    for index, (temp, code) in enumerate(points):
        if temp != current:
            lines.append(f"option temp={temp}")
            current = temp
        lines += [f"alter vcode dc = {code}", "op"]
        if dumps and index in dumps:
            lines.append(f"print all > {dumps[index]}")
        lines.append(f"wrdata {data} {COLUMNS}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def island_level(stage, side, bit, codes, separator="."):
    """The node whose voltage a trim island starts from, for a session of these codes."""
    if codes and not any((code >> bit) & 1 for code in codes):
        return f"{stage}{separator}{OFF_LEVEL}"
    return f"{stage}{separator}{ON_LEVEL[side]}"


def read_nodesets(path, codes=()):
    """`.nodeset` lines from a `print all` dump, without driven and device-internal nodes.

    Every trim island starts where it will sit at the session's `codes` (see ISLAND).
    """
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            try:
                volts = float(value)
            except ValueError:
                raise SimulationError(f"{path}:{number} is not 'node = value': {line.strip()}") from None
            if not equals or not name:
                raise SimulationError(f"{path}:{number} is not 'node = value': {line.strip()}")
            if "#" in name or DRIVEN.fullmatch(name):
                continue
            values[name] = volts
    if "vref" not in values:
        raise SimulationError(f"{path} holds no voltage of vref")
    lines = []
    for name, volts in values.items():
        island = ISLAND.fullmatch(name)
        if island:
            stage, separator, side, bit = island.groups()
            level = island_level(stage, side, int(bit), codes, separator)
            if level not in values:
                raise SimulationError(f"{path} holds {name} but no voltage of {level}")
            volts = values[level]
        lines.append(f".nodeset v({name})={volts:.10g}")
    return lines


def check_level(label, row, vdd):
    """A loop stuck at zero current, or a false operating point, breaks the order of the nodes."""
    vref, vctat, vptat1 = row
    if not (0.1 < vctat < vptat1 < vref and 0.45 < vref < vdd - 0.2):
        raise SimulationError(
            f"{label}: VREF {vref:.4f} V, VPTAT1 {vptat1:.4f} V, VCTAT {vctat:.4f} V "
            "is not a working point"
        )


def check_anchor(gmin_stepped, from_nodesets):
    if abs(from_nodesets - gmin_stepped) > ANCHOR_TOLERANCE_V:
        raise SimulationError(
            f"code {ANCHOR_CODE} at {ROOM} C gave {gmin_stepped:.7f} V from gmin stepping and "
            f"{from_nodesets:.7f} V from its nodesets: the sessions differ"
        )


def read_session(path, points, vdd):
    """VREF, VCTAT and VPTAT1 by (temperature, code) from one session's wrdata file.

    Each row holds the op scale, the code, the temperature and the three nodes; the rows
    must hold the points asked for, in order.
    """
    rows = read_columns(path, 6)
    if len(rows) != len(points):
        raise SimulationError(f"{path}: {len(rows)} points, expected {len(points)}")
    result = {}
    for (temp, code), row in zip(points, rows):
        if abs(row[1] - code) > 1e-6 or abs(row[2] - temp) > 1e-6:
            raise SimulationError(f"{path}: code {row[1]:g} at {row[2]:g} C, expected {code} at {temp} C")
        check_level(f"{path}, code {code} at {temp} C", row[3:], vdd)
        result[(temp, code)] = row[3:]
    return result


def end_slope(temps, volts):
    """End-point slope in uV/C."""
    return (volts[-1] - volts[0]) / (temps[-1] - temps[0]) * 1e6


def box_floor_ppm(v_cold, v_hot):
    """The least box coefficient that a code with these end points can have, in ppm/C.

    The box spread R is at least the end-point difference E, and the mean is at most the
    lower end plus R, so the coefficient R / (mean * span) is at least E / ((low + E) * span).
    """
    rise = abs(v_hot - v_cold)
    return rise / ((min(v_cold, v_hot) + rise) * (TEMPS[-1] - TEMPS[0])) * 1e6


def open_codes(curves, ends):
    """Codes without a whole curve whose end points leave room to beat the best code of
    `curves`. An empty list proves that the best code of all 64 is among `curves`."""
    best_tc = min(box_tc_ppm(*curve) for curve in curves.values())
    return [code for code in sorted(ends)
            if code not in curves and box_floor_ppm(*ends[code]) <= best_tc]


def figures(curves, ends, room):
    """Figures from VREF against temperature at the codes of `curves`, VREF at 0 and 70 C
    (`ends`) and at 27 C (`room`) at every code. The best code must be among `curves`."""
    if sorted(ends) != list(range(CODES)) or len(room) != CODES:
        raise SimulationError("the search needs every code at 0, 27 and 70 C")
    if not curves or any(list(temps) != TEMPS for temps, _ in curves.values()):
        raise SimulationError(f"the curves must hold every temperature of {TEMPS}")
    unsettled = open_codes(curves, ends)
    if unsettled:
        raise SimulationError(f"codes {unsettled} could beat the best of the curves")
    tcs = {code: box_tc_ppm(*curves[code]) for code in curves}
    span = TEMPS[-1] - TEMPS[0]
    ends_uv = {code: (hot - cold) / span * 1e6 for code, (cold, hot) in ends.items()}
    best = best_code(tcs)
    step, step_code = smallest_step(room)
    return {
        "tc_ppm": tcs[best],
        "best_code": best,
        "reversals": reversals(room),
        "slope_below_uv_per_c": ends_uv[best] - ends_uv[0],
        "slope_above_uv_per_c": ends_uv[CODES - 1] - ends_uv[best],
        "slope_step0_uv_per_c": ends_uv[1] - ends_uv[0],
        "upturn_mv": upturn_mv(*curves[best]),
        "min_step_uv": step * 1e6,
        "min_step_code": step_code,
        "vref_best_v": room[best],
        "vref_mid_v": room[CODES // 2],
    }


def analyse(sweeps, room):
    """Figures from VREF against temperature at every code, and VREF at 27 C by code."""
    if sorted(sweeps) != list(range(CODES)) or len(room) != CODES:
        raise SimulationError("the search needs every code at every temperature")
    ends = {code: (volts[0], volts[-1]) for code, (_, volts) in sweeps.items()}
    return figures(sweeps, ends, room)


def first_window(ends):
    """The codes about the one whose end points lie closest, WINDOW codes in all."""
    nearest = min(ends, key=lambda code: (abs(ends[code][1] - ends[code][0]), code))
    low = min(max(nearest - WINDOW // 2, 0), CODES - WINDOW)
    return list(range(low, low + WINDOW))


def chains():
    """Temperatures in the order solved, each with the one whose solution starts it."""
    below = [temp for temp in TEMPS if temp < ROOM][::-1]
    above = [temp for temp in TEMPS if temp > ROOM]
    pairs = []
    for chain in (below, above):
        previous = ROOM
        for temp in chain:
            pairs.append((temp, previous))
            previous = temp
    return pairs


class Search:
    """ngspice sessions of one search in the run folder."""

    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header, self.netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def run(self, name, points, start=None, dumps=None):
        codes = sorted({code for _, code in points})
        nodesets = read_nodesets(os.path.join(self.folder, start), codes) if start else ()
        data = f"{name}.txt"
        # wrdata appends, so nothing of an earlier run may stay in the folder
        for old in [data] + list((dumps or {}).values()):
            if os.path.exists(os.path.join(self.folder, old)):
                os.remove(os.path.join(self.folder, old))
        text = deck(self.header, self.netlist, self.vdd, points, data, nodesets, dumps)
        run_deck(self.folder, name, text)
        return read_session(os.path.join(self.folder, data), points, self.vdd)

    def room(self):
        """VREF at 27 C by code, each group from the anchor's solution."""
        anchor = self.run("trim_anchor", [(ROOM, ANCHOR_CODE)], dumps={0: f"nodes{ROOM}_anchor.txt"})
        by_code = {}
        for group, codes in GROUPS.items():
            solved = self.run(f"trim_room_{group}", [(ROOM, code) for code in codes],
                              start=f"nodes{ROOM}_anchor.txt", dumps={0: f"nodes{ROOM}_{group}.txt"})
            by_code.update({code: row for (_, code), row in solved.items()})
        check_anchor(anchor[(ROOM, ANCHOR_CODE)][0], by_code[ANCHOR_CODE][0])
        return [by_code[code][0] for code in range(CODES)]


# A DC sweep of temperature carries each point's solution to the next, but it fell back
# to gmin stepping (about 50000 iterations, a minute) going from 5 to 0 C at tt and at
# most steps of one slow mismatch sample. So each point is an operating point started from
# a solution at a nearby temperature, and every ngspice session spends about 1.3 s
# expanding the netlist.
def full_search():
    """Every code at every temperature, each group chained from its own solution at the
    temperature before, 65 sessions: the grid that the trim yield on transistor curves reads."""
    search = Search()
    room = search.room()
    by_temp = {}
    for temp, start in chains():
        by_temp[temp] = {}
        for group, codes in GROUPS.items():
            solved = search.run(f"trim_{temp}c_{group}", [(temp, code) for code in codes],
                                start=f"nodes{start}_{group}.txt", dumps={0: f"nodes{temp}_{group}.txt"})
            by_temp[temp].update({code: row for (_, code), row in solved.items()})
    sweeps = {code: (TEMPS, [by_temp[temp][code][0] for temp in TEMPS]) for code in range(CODES)}
    return analyse(sweeps, room)


def chain_dump(temp):
    """The node file that starts sessions at `temp`: the anchor's at 27 C, the chain's elsewhere."""
    return f"nodes{ROOM}_anchor.txt" if temp == ROOM else f"nodes{temp}_chain.txt"


def window_search():
    """Every code at 0, 27 and 70 C, and whole curves only where the best code can be.

    The anchor code alone is chained out from 27 C; every code at 0 and 70 C starts from
    its solution there, and the window's codes at the other temperatures from its solution
    at the nearest chain temperature. The window grows until `open_codes` proves that no
    code outside it can beat its best.
    """
    search = Search()
    room = search.room()
    for temp, start in CHAIN:
        search.run(f"trim_chain_{temp}c", [(temp, ANCHOR_CODE)], start=chain_dump(start),
                   dumps={0: chain_dump(temp)})
    ends = {}
    for temp in (TEMPS[0], TEMPS[-1]):
        for group, codes in GROUPS.items():
            solved = search.run(f"trim_{temp}c_{group}", [(temp, code) for code in codes],
                                start=chain_dump(temp))
            for (_, code), row in solved.items():
                ends.setdefault(code, {})[temp] = row[0]
    ends = {code: (volts[TEMPS[0]], volts[TEMPS[-1]]) for code, volts in ends.items()}

    rounds = os.path.join(search.folder, "window_rounds.txt")
    if os.path.exists(rounds):
        os.remove(rounds)
    by_point = {}
    curves = {}
    window = first_window(ends)
    for round_number in range(1, CODES):
        for start, temps in WINDOW_FROM.items():
            points = [(temp, code) for temp in temps for code in window]
            by_point.update(search.run(f"trim_window{round_number}_from{start}c", points,
                                       start=chain_dump(start)))
        for code in window:
            inner = [by_point[(temp, code)][0] for temp in TEMPS[1:-1]]
            curves[code] = (TEMPS, [ends[code][0]] + inner + [ends[code][1]])
        window = open_codes(curves, ends)
        with open(rounds, "a") as log:
            log.write(f"round {round_number}: codes {min(curves)} to {max(curves)}, {len(window)} more open\n")
        if not window:
            return figures(curves, ends, room)
    raise SimulationError("the window did not close")


def main(argv=None):
    full = "--full" in (sys.argv[1:] if argv is None else argv)
    result = full_search() if full else window_search()
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
