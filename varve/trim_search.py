"""Trim search over the 64 codes of the reference core.

Every code is solved at 27 C and at the 15 temperatures from 0 to 70 C in steps of 5 C.
The figures are the box coefficient at the best code, its upturn at 70 C over the line
fitted from 0 to 40 C, the end-point slopes at codes 0, 1, 63 and the best one, and the
reversals and smallest step of VREF over the codes at 27 C.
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


def gate_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def bit_expression(bit, vdd):
    """B-source value that drives gate `bit` from the code on node `code`."""
    whole = "floor(v(code)+0.5)"
    return f"{vdd}*(floor({whole}/{2 ** bit}) - 2*floor({whole}/{2 ** (bit + 1)}))"


def deck(header, netlist, vdd, temp, codes, data, nodesets=(), dump=None):
    """One ngspice session: operating points at one temperature for the given codes.

    The session starts each point from `nodesets`, a solution already found, and prints
    all of its node voltages at the first code into `dump` for the next session.
    """
    lines = [
        f"* varve_core trim search at {temp} C",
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
    lines += [".control", "set wr_singlescale", "set appendwrite", f"option temp={temp}"]
    for index, code in enumerate(codes):
        lines += [f"alter vcode dc = {code}", "op"]
        if index == 0 and dump:
            lines.append(f"print all > {dump}")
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


def read_session(path, temp, codes, vdd):
    """VREF, VCTAT and VPTAT1 by code from one session's wrdata file.

    Each row holds the op scale, the code, the temperature and the three nodes; the rows
    must hold the codes asked for, in order, at the session's temperature.
    """
    rows = read_columns(path, 6)
    if len(rows) != len(codes):
        raise SimulationError(f"{path}: {len(rows)} points, expected {len(codes)}")
    result = {}
    for code, row in zip(codes, rows):
        if abs(row[1] - code) > 1e-6 or abs(row[2] - temp) > 1e-6:
            raise SimulationError(f"{path}: code {row[1]:g} at {row[2]:g} C, expected {code} at {temp} C")
        check_level(f"{path}, code {code}", row[3:], vdd)
        result[code] = row[3:]
    return result


def end_slope(temps, volts):
    """End-point slope in uV/C."""
    return (volts[-1] - volts[0]) / (temps[-1] - temps[0]) * 1e6


def analyse(sweeps, room):
    """Figures from VREF against temperature at every code, and VREF at 27 C by code."""
    if sorted(sweeps) != list(range(CODES)) or len(room) != CODES:
        raise SimulationError("the search needs every code at every temperature")
    tcs = {code: box_tc_ppm(*sweeps[code]) for code in sweeps}
    ends = {code: end_slope(*sweeps[code]) for code in sweeps}
    best = best_code(tcs)
    step, step_code = smallest_step(room)
    return {
        "tc_ppm": tcs[best],
        "best_code": best,
        "reversals": reversals(room),
        "slope_below_uv_per_c": ends[best] - ends[0],
        "slope_above_uv_per_c": ends[CODES - 1] - ends[best],
        "slope_step0_uv_per_c": ends[1] - ends[0],
        "upturn_mv": upturn_mv(*sweeps[best]),
        "min_step_uv": step * 1e6,
        "min_step_code": step_code,
        "vref_best_v": room[best],
        "vref_mid_v": room[CODES // 2],
    }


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


# A DC sweep of the core falls back to gmin stepping at every point (about 2800 Newton
# iterations), so each point is an operating point started from the solution at the
# nearest temperature already solved, one ngspice session a temperature and group.
def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def session(name, temp, codes, start=None, dump=None):
        nodesets = read_nodesets(os.path.join(folder, start), codes) if start else ()
        data = f"{name}.txt"
        # wrdata appends, so nothing of an earlier run may stay in the folder
        for old in (data, dump):
            if old and os.path.exists(os.path.join(folder, old)):
                os.remove(os.path.join(folder, old))
        run_deck(folder, name, deck(header, netlist, vdd, temp, codes, data, nodesets, dump))
        return read_session(os.path.join(folder, data), temp, codes, vdd)

    # From no starting point: ngspice's gmin stepping finds the working point at code 32
    anchor = session("trim_anchor", ROOM, [ANCHOR_CODE], dump=f"nodes{ROOM}_anchor.txt")
    by_temp = {ROOM: {}}
    for group, codes in GROUPS.items():
        by_temp[ROOM].update(
            session(f"trim_room_{group}", ROOM, codes, start=f"nodes{ROOM}_anchor.txt",
                    dump=f"nodes{ROOM}_{group}.txt")
        )
    check_anchor(anchor[ANCHOR_CODE][0], by_temp[ROOM][ANCHOR_CODE][0])
    room = [by_temp[ROOM][code][0] for code in range(CODES)]
    for temp, start in chains():
        by_temp[temp] = {}
        for group, codes in GROUPS.items():
            by_temp[temp].update(
                session(f"trim_{temp}c_{group}", temp, codes, start=f"nodes{start}_{group}.txt",
                        dump=f"nodes{temp}_{group}.txt")
            )
    sweeps = {code: (TEMPS, [by_temp[temp][code][0] for temp in TEMPS]) for code in range(CODES)}
    figures = analyse(sweeps, room)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
